// Search for the lowest output tap that keeps the pass device out of dropout.
`timescale 1ns / 1ps

module dh_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DROP_HI,
    input  logic       BIAS_OK,
    input  logic       ILIM,
    input  logic [1:0] DSEL,
    output logic [4:0] CODE,
    output logic       LOAD_REQ,
    output logic       DONE,
    output logic [1:0] TSEL
);

    localparam logic [4:0] CODE_TOP = 5'd21;
    localparam logic [2:0] WAIT_LAST = 3'd7;  // eight clocks before LOAD_REQ
    localparam logic [2:0] STEP_LAST = 3'd4;  // five clocks per step

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // INPUT SYNCHRONISERS
    // The bias flag is cleared by RST_N itself, not by the synchronised reset,
    // so that a flag already high is seen on the first active clock.
    logic bias_meta, bias_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {bias_sync, bias_meta} <= 2'b00;
        else        {bias_sync, bias_meta} <= {bias_meta, BIAS_OK};

    // The limit flag's second stage takes the falling edge, so the state machine
    // sees the flag one clock after the rising edge that samples it, and each
    // stage still has half a clock to settle.
    logic ilim_meta, ilim_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) ilim_meta <= 1'b0;
        else        ilim_meta <= ILIM;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) ilim_sync <= 1'b0;
        else        ilim_sync <= ilim_meta;

    // The first stage takes the falling edge, so the last sample of a step
    // sees the comparator half a clock later than a rising-edge pair would.
    logic drop_meta, drop_sync;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) drop_meta <= 1'b0;
        else        drop_meta <= DROP_HI;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) drop_sync <= 1'b0;
        else        drop_sync <= drop_meta;

    // DROP-TARGET REGISTER
    // DSEL is a strap and has no synchroniser, so it must be steady from RST_N
    // rising until the synchronised reset releases.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)             TSEL <= 2'b00;
        else if (!reset_sync_n) TSEL <= DSEL;

    // SEARCH STATE MACHINE
    logic       started;
    logic       drop_last;
    logic [2:0] count;
    logic       stop;

    assign stop = drop_sync | drop_last;

    always_ff @(posedge CLK or negedge reset_sync_n)
        if (!reset_sync_n) begin
            CODE      <= CODE_TOP;
            LOAD_REQ  <= 1'b0;
            DONE      <= 1'b0;
            started   <= 1'b0;
            drop_last <= 1'b0;
            count     <= '0;
        end else begin
            drop_last <= drop_sync;

            if (DONE) begin
                count <= '0;
            end else if (!started) begin
                started <= bias_sync;
            end else if (!LOAD_REQ) begin
                // The wait runs on through a hold and only LOAD_REQ waits for the
                // clamp to let go, so a hold costs the search only the clocks by
                // which the output's charge outlasts the wait.
                if (count != WAIT_LAST) begin
                    count <= count + 3'd1;
                end else if (!ilim_sync) begin
                    LOAD_REQ <= 1'b1;
                    count    <= '0;
                end
            end else if (ilim_sync) begin
                // Hold the step at its first clock while the limiter clamps, so the
                // next decision comes a whole step after release, when the
                // comparator's filter has caught up with the settled drop.
                count <= '0;
            end else if (count == STEP_LAST) begin
                count <= '0;
                if (stop || CODE == 5'd1) begin
                    LOAD_REQ <= 1'b0;
                    DONE     <= 1'b1;
                end
                if (!stop)
                    CODE <= CODE - 5'd1;
            end else begin
                count <= count + 3'd1;
            end
        end

endmodule
