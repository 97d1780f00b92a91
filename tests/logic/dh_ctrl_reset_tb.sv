`timescale 1ns / 1ps

module dh_ctrl_reset_tb;

    localparam realtime PERIOD = 30517.578ns;
    localparam int EDGES = 2 * 160;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       drop_hi = 1'b0;
    logic       bias_ok = 1'b1;
    logic       ilim = 1'b1;
    logic [1:0] dsel = 2'b10;
    logic [4:0] code;
    logic       load_req;
    logic       done;
    logic [1:0] tsel;
    logic [8:0] outputs;

    dh_ctrl dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .DROP_HI  (drop_hi),
        .BIAS_OK  (bias_ok),
        .ILIM     (ilim),
        .DSEL     (dsel),
        .CODE     (code),
        .LOAD_REQ (load_req),
        .DONE     (done),
        .TSEL     (tsel)
    );

    assign outputs = {tsel, done, load_req, code};

    always #(PERIOD / 2) clk = ~clk;

    // Limit flag held across the end of the wait
    initial #(PERIOD * 17.8) ilim = 1'b0;

    // UNKNOWN COUNT
    int edges;
    int unknowns;

    initial begin
        edges    = 0;
        unknowns = 0;

        #(PERIOD * 0.2);
        rst_n = 1'b0;
        #(PERIOD * 3.1);
        rst_n = 1'b1;

        repeat (EDGES) begin
            @(clk);
            #1;
            edges++;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknowns++;
        end

        $display("edges = %0d", edges);
        if (edges == EDGES)
            $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
