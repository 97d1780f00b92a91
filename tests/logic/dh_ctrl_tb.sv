`timescale 1ns / 1ps

module dh_ctrl_tb;

    localparam realtime PERIOD = 30517.578ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       drop_hi = 1'b0;
    logic       bias_ok = 1'b1;
    logic       ilim = 1'b0;
    logic [1:0] dsel = 2'b00;
    logic [4:0] code;
    logic       load_req;
    logic       done;
    logic [1:0] tsel;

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

    always #(PERIOD / 2) clk = ~clk;

    // ILIM cases
    int  wait_releases [4] = '{6, 8, 9, 12};               // last edge sampling ILIM high
    real pulse_phases [6] = '{0.1, 0.8, 0.4, 0.55, 0.25, 0.7};
    real pulse_widths [6] = '{0.5, 0.5, 1.0, 2.0, 3.3, 6.0};  // clocks

    // REFERENCE MODEL
    // Edges are counted from the first rising clock after RST_N rises. The
    // bias flag seen at edge n was sampled at edge n - 2 and the limit flag at
    // edge n - 1, and the comparator samples used at a decision are those of
    // the falling edges 1.5 and 2.5 clocks earlier. TSEL takes DSEL at edges 1 and 2, the second
    // being the one where the synchronised reset releases. A decision falls
    // five edges after the step's origin, which is LOAD_REQ's rise, the last
    // decision, or the last edge that saw the limit flag high.
    int edge_count;
    int start_edge;
    bit bias_at_rise [0:4095];
    bit ilim_at_rise [0:4095];
    bit drop_at_fall [0:4095];
    int model_code;
    bit model_load;
    bit model_done;
    int load_edge;
    int step_origin;
    int first_decision_edge;
    int last_decision_edge;
    int done_edge;
    bit [1:0] model_tsel;
    bit held;

    task automatic model_reset();
        edge_count          = 0;
        start_edge          = 0;
        model_code          = 21;
        model_load          = 1'b0;
        model_done          = 1'b0;
        load_edge           = 0;
        step_origin         = 0;
        first_decision_edge = 0;
        last_decision_edge  = 0;
        done_edge           = 0;
        model_tsel          = 2'b00;
    endtask

    initial model_reset();

    always @(negedge rst_n) model_reset();

    always @(posedge clk) if (rst_n) begin
        edge_count++;
        bias_at_rise[edge_count] = bias_ok;
        ilim_at_rise[edge_count] = ilim;
        held = edge_count >= 2 && ilim_at_rise[edge_count - 1];

        if (edge_count <= 2)
            model_tsel = dsel;

        if (start_edge == 0 && edge_count >= 3 && bias_at_rise[edge_count - 2])
            start_edge = edge_count;

        if (start_edge != 0 && !model_done) begin
            if (!model_load) begin
                if (edge_count >= start_edge + 8 && !held) begin
                    model_load  = 1'b1;
                    load_edge   = edge_count;
                    step_origin = edge_count;
                end
            end else if (held) begin
                step_origin = edge_count;
            end else if (edge_count == step_origin + 5) begin
                step_origin = edge_count;
                if (first_decision_edge == 0)
                    first_decision_edge = edge_count;
                last_decision_edge = edge_count;
                if (drop_at_fall[edge_count - 2] || drop_at_fall[edge_count - 3])
                    model_done = 1'b1;
                else
                    model_code--;
                if (model_code == 0)
                    model_done = 1'b1;
                if (model_done) begin
                    model_load = 1'b0;
                    done_edge  = edge_count;
                end
            end
        end
    end

    always @(negedge clk) if (rst_n) drop_at_fall[edge_count] = drop_hi;

    // CHECKER
    int checks;
    int failures;

    task automatic compare(input string where);
        checks++;
        if (code !== model_code[4:0] || load_req !== model_load || done !== model_done
                || tsel !== model_tsel) begin
            failures++;
            if (failures <= 20)
                $display("mismatch %s at %0t: edge %0d code %0d/%0d load_req %b/%b done %b/%b tsel %b/%b",
                         where, $time, edge_count, code, model_code, load_req, model_load,
                         done, model_done, tsel, model_tsel);
        end
    endtask

    task automatic expect_equal(input string name, input int value, input int wanted);
        checks++;
        if (value != wanted) begin
            failures++;
            $display("mismatch %s: %0d, expected %0d", name, value, wanted);
        end
    endtask

    always @(negedge clk) compare("clock");

    // STIMULUS HELPERS
    task automatic assert_reset();
        @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #10;
        compare("reset assertion");
        repeat (3) @(posedge clk);
    endtask

    task automatic release_reset(input real phase);
        @(posedge clk);
        #(PERIOD * phase);
        rst_n = 1'b1;
    endtask

    // Move to the point a fraction of a clock after rising edge n. Edges are
    // counted on falling edges to stay clear of the model's own update.
    task automatic wait_phase(input int n, input real fraction);
        while (edge_count < n - 1) @(negedge clk);
        @(posedge clk);
        #(PERIOD * fraction);
        if (edge_count != n) begin
            failures++;
            $display("stimulus at edge %0d, not %0d", edge_count, n);
        end
    endtask

    task automatic wait_edge(input int n);
        wait_phase(n, 0.75);
    endtask

    task automatic start_search(input real phase);
        assert_reset();
        drop_hi = 1'b0;
        ilim = 1'b0;
        release_reset(phase);
    endtask

    // SCENARIOS
    initial begin
        checks   = 0;
        failures = 0;

        // DROP_HI never high
        bias_ok = 1'b1;
        drop_hi = 1'b0;
        assert_reset();
        release_reset(0.4);
        wait_edge(130);
        expect_equal("load edge", load_edge, 11);
        expect_equal("first decision edge", first_decision_edge, 16);
        expect_equal("done edge", done_edge, 116);
        expect_equal("final code", code, 0);

        // DROP_HI high from the start
        assert_reset();
        drop_hi = 1'b1;
        release_reset(0.6);
        wait_edge(40);
        expect_equal("done edge, drop from start", done_edge, 16);
        expect_equal("code, drop from start", code, 21);

        // DROP_HI rising at a middle code
        assert_reset();
        drop_hi = 1'b0;
        release_reset(0.2);
        wait_edge(62);
        drop_hi = 1'b1;
        wait_edge(90);
        expect_equal("code, drop at middle", code, 11);
        expect_equal("done edge, drop at middle", done_edge, 66);

        // DROP_HI high for one falling-edge sample, last or first of the pair
        for (int late = 0; late < 2; late++) begin
            assert_reset();
            drop_hi = 1'b0;
            release_reset(0.5);
            wait_edge(late ? 43 : 42);
            drop_hi = 1'b1;
            #(PERIOD);
            drop_hi = 1'b0;
            wait_edge(60);
            expect_equal("code, one sample", code, 15);
            expect_equal("done edge, one sample", done_edge, 46);
        end

        // Half-clock pulse around one falling edge, which a rising edge misses
        for (int late = 0; late < 2; late++) begin
            assert_reset();
            drop_hi = 1'b0;
            release_reset(0.5);
            wait_phase(late ? 44 : 43, 0.25);
            drop_hi = 1'b1;
            #(PERIOD * 0.5);
            drop_hi = 1'b0;
            wait_edge(60);
            expect_equal("code, half-clock pulse", code, 15);
            expect_equal("done edge, half-clock pulse", done_edge, 46);
        end

        // One sample three clocks before the decision is not used
        assert_reset();
        drop_hi = 1'b0;
        release_reset(0.5);
        wait_edge(41);
        drop_hi = 1'b1;
        #(PERIOD);
        drop_hi = 1'b0;
        wait_edge(60);
        expect_equal("code, early sample", code, 12);
        expect_equal("done edge, early sample", done_edge, 0);

        // BIAS_OK late
        assert_reset();
        bias_ok = 1'b0;
        drop_hi = 1'b0;
        release_reset(0.3);
        wait_edge(40);
        expect_equal("code, bias low", code, 21);
        expect_equal("load edge, bias low", load_edge, 0);
        bias_ok = 1'b1;
        wait_edge(80);
        expect_equal("load edge, late bias", load_edge, 51);
        expect_equal("code, late bias", code, 16);

        // BIAS_OK rising just before release adds no latency
        assert_reset();
        bias_ok = 1'b0;
        @(posedge clk);
        #(PERIOD * 0.1);
        bias_ok = 1'b1;
        #(PERIOD * 0.5);
        rst_n = 1'b1;
        wait_edge(20);
        expect_equal("load edge, bias at release", load_edge, 11);

        // Reset asserted mid-search
        assert_reset();
        drop_hi = 1'b0;
        release_reset(0.5);
        wait_edge(57);
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #10;
        compare("reset mid-search");
        expect_equal("code after mid-search reset", code, 21);
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        wait_edge(130);
        expect_equal("done edge after restart", done_edge, 116);

        // Release at several clock phases
        for (int step = 0; step < 8; step++) begin
            assert_reset();
            drop_hi = 1'b0;
            release_reset(0.01 + 0.1234 * step);
            wait_edge(30);
            drop_hi = 1'b1;
            wait_edge(45);
            expect_equal("load edge, phase", load_edge, 11);
            expect_equal("code, phase", code, 17);
        end

        // Each drop target, with TSEL at 00 while RST_N is low
        for (int setting = 0; setting < 4; setting++) begin
            assert_reset();
            dsel = 2'(setting);
            #(PERIOD * 0.5);
            expect_equal("tsel in reset", tsel, 0);
            drop_hi = 1'b0;
            release_reset(0.4);
            wait_edge(130);
            expect_equal("tsel, setting", tsel, setting);
            expect_equal("done edge, setting", done_edge, 116);
            expect_equal("final code, setting", code, 0);
        end

        // DSEL moving between RST_N and the synchronised release
        assert_reset();
        dsel = 2'b01;
        release_reset(0.5);
        @(posedge clk);
        #(PERIOD * 0.5);
        dsel = 2'b10;
        wait_edge(10);
        expect_equal("tsel, last load at release", tsel, 2);

        // DSEL moving in mid-search
        assert_reset();
        dsel = 2'b10;
        release_reset(0.3);
        wait_edge(40);
        dsel = 2'b01;
        wait_edge(70);
        dsel = 2'b11;
        wait_edge(100);
        dsel = 2'b00;
        wait_edge(130);
        expect_equal("tsel, pins moved in mid-search", tsel, 2);
        expect_equal("done edge, pins moved in mid-search", done_edge, 116);
        expect_equal("final code, pins moved in mid-search", code, 0);

        // DSEL moving after DONE
        dsel = 2'b01;
        wait_edge(145);
        expect_equal("tsel, pins moved after done", tsel, 2);
        dsel = 2'b11;
        wait_edge(160);
        expect_equal("tsel, pins moved again after done", tsel, 2);

        // A new reset takes the new pins
        assert_reset();
        expect_equal("tsel, reset after done", tsel, 0);
        release_reset(0.7);
        wait_edge(20);
        expect_equal("tsel, new pins at release", tsel, 3);

        // ILIM high from power-up, released before or after the wait's end
        foreach (wait_releases[i]) begin
            int last_high;
            int load_due;
            last_high = wait_releases[i];
            load_due = last_high + 2 > 11 ? last_high + 2 : 11;
            assert_reset();
            drop_hi = 1'b0;
            ilim = 1'b1;
            release_reset(0.4);
            wait_edge(last_high);
            ilim = 1'b0;
            wait_edge(130);
            expect_equal("load edge, hold at start", load_edge, load_due);
            expect_equal("first decision edge, hold at start", first_decision_edge, load_due + 5);
            expect_equal("done edge, hold at start", done_edge, load_due + 105);
            expect_equal("final code, hold at start", code, 0);
        end

        // Hold across a decision, with DROP_HI high inside the hold
        start_search(0.5);
        wait_edge(22);
        ilim = 1'b1;
        wait_edge(23);
        drop_hi = 1'b1;
        wait_edge(26);
        drop_hi = 1'b0;
        wait_edge(27);
        ilim = 1'b0;
        wait_edge(32);
        expect_equal("code, decision held", code, 19);
        wait_edge(33);
        expect_equal("code, decision after hold", code, 18);
        wait_edge(130);
        expect_equal("done edge, decision held", done_edge, 123);
        expect_equal("final code, decision held", code, 0);

        // Release from two clocks before the decision due at edge 31 to one after
        for (int offset = -2; offset <= 1; offset++) begin
            start_search(0.6);
            wait_edge(25);
            ilim = 1'b1;
            wait_edge(29 + offset);
            ilim = 1'b0;
            wait_edge(34 + offset);
            expect_equal("code, before release decision", code, 18);
            wait_edge(35 + offset);
            expect_equal("code, release decision", code, 17);
            expect_equal("release decision edge", last_decision_edge, 35 + offset);
            wait_edge(130);
            expect_equal("done edge, release", done_edge, 120 + offset);
        end

        // Reset asserted during a hold
        start_search(0.3);
        wait_edge(40);
        ilim = 1'b1;
        wait_edge(48);
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        #10;
        compare("reset during hold");
        #(PERIOD * 1.4);
        ilim = 1'b0;
        #(PERIOD * 1.5);
        rst_n = 1'b1;
        wait_edge(130);
        expect_equal("done edge after reset in hold", done_edge, 116);

        // ILIM after DONE, with DROP_HI low again
        start_search(0.2);
        wait_edge(62);
        drop_hi = 1'b1;
        wait_edge(65);
        ilim = 1'b1;
        wait_edge(70);
        drop_hi = 1'b0;
        wait_edge(100);
        for (int pulse = 0; pulse < 4; pulse++) begin
            ilim = ~ilim;
            #(PERIOD * (1.3 + pulse));
        end
        ilim = 1'b0;
        wait_edge(130);
        expect_equal("done edge, limit after done", done_edge, 66);
        expect_equal("code, limit after done", code, 11);
        expect_equal("load_req, limit after done", load_req, 0);

        // ILIM pulses of several lengths and phases through one search
        start_search(0.5);
        foreach (pulse_widths[i]) begin
            wait_phase(18 + 13 * i, pulse_phases[i]);
            ilim = 1'b1;
            #(PERIOD * pulse_widths[i]);
            ilim = 1'b0;
        end
        wait_edge(115);
        drop_hi = 1'b1;
        wait_edge(180);
        expect_equal("done edge after pulses", done_edge, 120);
        expect_equal("code after pulses", code, 4);

        if (checks < 1000) begin
            failures++;
            $display("only %0d checks ran", checks);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
