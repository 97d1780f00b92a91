// Vector wrapper of dh_ctrl for the d_cosim model of ngspice.
`timescale 1ns / 1ps

module dh_ctrl_cosim (
    input  logic [6:0] inputs,   // {DSEL[1:0], ILIM, BIAS_OK, DROP_HI, RST_N, CLK}
    output logic [8:0] outputs   // {TSEL[1:0], DONE, LOAD_REQ, CODE[4:0]}
);

    dh_ctrl control (
        .CLK      (inputs[0]),
        .RST_N    (inputs[1]),
        .DROP_HI  (inputs[2]),
        .BIAS_OK  (inputs[3]),
        .ILIM     (inputs[4]),
        .DSEL     (inputs[6:5]),
        .CODE     (outputs[4:0]),
        .LOAD_REQ (outputs[5]),
        .DONE     (outputs[6]),
        .TSEL     (outputs[8:7])
    );

endmodule
