`timescale 1ns/1ps

module bitco_ctrl_tb;

    localparam real PERIOD = 10.0;
    localparam real DECISION_DELAY = 0.8;    // latch decision after its clock edge
    localparam real TOLERANCE = 0.001;

    localparam int FLIPS = 0;
    localparam int NEVER_FLIPS = 1;
    localparam int STUCK_LOW = 2;

    localparam int STEP_INDEX = 40;          // clocks from the accepting edge to the step edge
    localparam int TEST_CLOCKS = 90;
    localparam int SATURATED = 255;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd_req = 1'b1;
    logic       rst_req = 1'b0;
    logic [1:0] sel_req = 2'd0;
    logic       st_start = 1'b0;
    logic       cmp = 1'b0;
    logic       pd, rst_cf, cmp_en, st_sdo, st_frame;
    logic [1:0] sel;

    int failures = 0;
    int seed = 11;

    always #(PERIOD / 2.0) clk = !clk;

    bitco_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd_req(pd_req), .rst_req(rst_req), .sel_req(sel_req),
        .st_start(st_start), .cmp(cmp),
        .pd(pd), .rst_cf(rst_cf), .sel(sel), .cmp_en(cmp_en), .st_sdo(st_sdo), .st_frame(st_frame)
    );

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // ANALOG MODEL
    int      part = FLIPS;
    real     crossing = 3.0;                 // zero crossing after the step edge, ns
    realtime step_time = 0.0;
    realtime enable_time = 0.0;
    realtime last_evaluation = 0.0;
    realtime previous_evaluation = 0.0;
    realtime sampled_evaluation;
    logic    latch_clock_enable = 1'b0;

    function automatic logic output_high();
        if (part == STUCK_LOW || pd || rst_cf) return 1'b0;
        if (sel == 2'd2) return 1'b1;
        if (sel == 2'd3) return part == NEVER_FLIPS || ($realtime - step_time) < crossing;
        return 1'b0;
    endfunction

    always @(sel) if (sel == 2'd3) step_time = $realtime;

    always @(posedge cmp_en) enable_time = $realtime;

    always @(clk or cmp_en) if (!clk) latch_clock_enable = cmp_en;

    always @(posedge clk) begin
        if (latch_clock_enable) begin
            previous_evaluation = last_evaluation;
            last_evaluation = $realtime;
            cmp <= #(DECISION_DELAY) output_high();
        end
    end

    // GATED CLOCK MONITOR
    int      gated_edges = 0;
    realtime gated_rise = 0.0;

    always @(posedge dut.gclk) begin
        gated_edges++;
        gated_rise = $realtime;
        if (clk !== 1'b1) fail("gated clock rose without clk");
    end

    always @(negedge dut.gclk) begin
        if (dut.gclk === 1'b0 && ($realtime - gated_rise - PERIOD / 2.0 > TOLERANCE ||
                                  PERIOD / 2.0 - ($realtime - gated_rise) > TOLERANCE))
            fail($sformatf("gated clock pulse of %0.3f ns", $realtime - gated_rise));
    end

    // SELF-TEST
    task automatic self_test(input int kind, input real zero_crossing, input int expected_count,
                             input logic expected_pass, input logic restart_during_step);
        logic [8:0] frame_word;
        int         frame_bits;
        int         enable_end;
        logic       expected_enable;
        logic       expected_frame;
        logic [1:0] expected_sel;
        int         edges_at_start;

        part = kind;
        crossing = zero_crossing;
        frame_word = '0;
        frame_bits = 0;
        enable_end = expected_count == SATURATED ? STEP_INDEX + 40 : STEP_INDEX + 1 + expected_count;

        // start inside the clk high phase, while the gate latch is closed
        @(posedge clk);
        #2 st_start = 1'b1;
        edges_at_start = gated_edges;
        @(negedge clk);

        for (int i = 0; i < TEST_CLOCKS; i++) begin
            @(negedge clk);
            st_start = restart_during_step && (i == STEP_INDEX + 5);
            expected_sel = i < 30 ? 2'd1 : (i < STEP_INDEX ? 2'd2 : 2'd3);
            expected_enable = (i >= STEP_INDEX - 3 && i < STEP_INDEX) ||
                              (i >= STEP_INDEX && i < enable_end);
            expected_frame = i > STEP_INDEX + 40;
            if (pd !== 1'b0 || rst_cf !== (i < 30) || sel !== expected_sel ||
                cmp_en !== expected_enable || st_frame !== expected_frame)
                fail($sformatf("self-test clock %0d: pd %b rst_cf %b sel %0d cmp_en %b st_frame %b",
                               i - STEP_INDEX, pd, rst_cf, sel, cmp_en, st_frame));
            if (i == 0 && gated_edges == edges_at_start)
                fail("gate did not reopen on st_start");
            if (i == STEP_INDEX) begin
                sampled_evaluation = last_evaluation < step_time ? last_evaluation : previous_evaluation;
                if (sampled_evaluation <= enable_time)
                    fail("step edge read a decision made before cmp_en rose");
                if ((step_time - enable_time) - 3.0 * PERIOD > TOLERANCE ||
                    3.0 * PERIOD - (step_time - enable_time) > TOLERANCE)
                    fail($sformatf("cmp_en rose %0.1f ns before the step", step_time - enable_time));
            end
            if (st_frame === 1'b1) begin
                frame_word = {frame_word[7:0], st_sdo};
                frame_bits++;
            end
        end

        @(negedge clk);
        st_start = 1'b0;
        if (pd !== pd_req || st_frame !== 1'b0 || st_sdo !== 1'b0 || cmp_en !== 1'b0 || sel !== sel_req)
            fail("no return to mission mode after the report");

        if (frame_bits != 9)
            fail($sformatf("frame of %0d bits", frame_bits));
        if (frame_word[8:1] != expected_count || frame_word[0] !== expected_pass)
            fail($sformatf("crossing %0.1f ns: count %0d pass %b, expected count %0d pass %b",
                           zero_crossing, frame_word[8:1], frame_word[0], expected_count, expected_pass));
        else
            $display("self-test crossing %0.1f ns part %0d: count %0d pass %b", zero_crossing, kind,
                     frame_word[8:1], frame_word[0]);
        if (kind == FLIPS && (frame_word[8:1] * PERIOD < zero_crossing ||
                              frame_word[8:1] * PERIOD - zero_crossing >= PERIOD))
            fail($sformatf("count %0d does not match a crossing at %0.1f ns", frame_word[8:1], zero_crossing));

        repeat (3) @(negedge clk);
    endtask

    // MISSION CHECKS
    task automatic check_pass_through(input int vectors);
        logic       expected_rst_cf;
        logic [1:0] expected_sel;

        for (int i = 0; i < vectors; i++) begin
            @(negedge clk);
            rst_req = $random(seed);
            sel_req = $random(seed);
            expected_rst_cf = rst_req;
            expected_sel = sel_req;
            @(negedge clk);
            if (pd !== 1'b0 || rst_cf !== expected_rst_cf || sel !== expected_sel ||
                cmp_en !== 1'b0 || st_frame !== 1'b0 || st_sdo !== 1'b0)
                fail($sformatf("pass-through: rst_cf %b sel %0d for rst_req %b sel_req %0d",
                               rst_cf, sel, expected_rst_cf, expected_sel));
        end
    endtask

    task automatic measure_wake_hold(output int held_clocks);
        held_clocks = 0;
        while (pd !== 1'b0) @(negedge clk);
        for (int i = 0; i < 40; i++) begin
            if (rst_cf === 1'b1 && held_clocks == i) held_clocks++;
            @(negedge clk);
        end
    endtask

    task automatic check_gate_closed(input string where);
        int edges_before;

        repeat (3) @(negedge clk);
        edges_before = gated_edges;
        repeat (50) @(negedge clk);
        if (gated_edges != edges_before)
            fail($sformatf("%s: %0d gated clock edges while idle in power-down", where, gated_edges - edges_before));
        else
            $display("%s: gated clock stopped", where);
    endtask

    // SEQUENCE
    int held;
    int release_clocks;

    initial begin
        rst_n = 1'b0;
        #0.1;
        if (pd !== 1'b1 || rst_cf !== 1'b1 || sel !== 2'd1 || cmp_en !== 1'b0 || st_frame !== 1'b0 ||
            st_sdo !== 1'b0)
            fail("outputs not defined in reset");

        // reset release with pd_req low
        pd_req = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        release_clocks = 0;
        while (pd !== 1'b0 && release_clocks < 10) begin
            @(negedge clk);
            release_clocks++;
        end
        measure_wake_hold(held);
        $display("reset release: pd falls %0d clocks after rst_n, rst_cf held %0d clocks after", release_clocks, held);
        if (held != 25) fail($sformatf("wake hold after reset of %0d clocks", held));

        check_pass_through(60);

        // wake hold after a mission fall of pd
        @(negedge clk);
        rst_req = 1'b0;
        pd_req = 1'b1;
        @(negedge clk);
        if (pd !== 1'b1 || rst_cf !== 1'b1) fail("pd_req high does not power down");
        check_gate_closed("idle in power-down");
        pd_req = 1'b0;
        measure_wake_hold(held);
        $display("mission wake: rst_cf held %0d clocks after pd falls", held);
        if (held != 25) fail($sformatf("wake hold after pd falls of %0d clocks", held));

        // rst_req lowered 290 ns after pd_req, with pd_req falling just after an edge
        pd_req = 1'b1;
        rst_req = 1'b1;
        repeat (5) @(negedge clk);
        @(posedge clk);
        #0.1 pd_req = 1'b0;
        #289.9 rst_req = 1'b0;
        #(PERIOD + 0.1);
        if (rst_cf !== 1'b0) fail("rst_cf still high one clock after rst_req fell at 290 ns");

        // gate reopens on pd_req low in the clk high phase
        pd_req = 1'b1;
        check_gate_closed("before reopening");
        @(posedge clk);
        #2 pd_req = 1'b0;
        @(negedge clk);
        @(negedge clk);
        if (pd !== 1'b0) fail("gate did not reopen on pd_req low");
        else $display("gate reopens on pd_req low");

        // self-tests from power-down, each twice in a row
        pd_req = 1'b1;
        sel_req = 2'd0;
        rst_req = 1'b0;
        check_gate_closed("before the self-tests");
        self_test(FLIPS, 3.0, 1, 1'b1, 1'b0);
        self_test(FLIPS, 3.0, 1, 1'b1, 1'b0);
        self_test(FLIPS, 7.0, 1, 1'b1, 1'b0);
        self_test(FLIPS, 7.0, 1, 1'b1, 1'b0);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b0);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b0);
        self_test(FLIPS, 25.0, 3, 1'b1, 1'b0);
        self_test(FLIPS, 25.0, 3, 1'b1, 1'b0);
        self_test(FLIPS, 38.0, 4, 1'b1, 1'b0);
        self_test(FLIPS, 38.0, 4, 1'b1, 1'b0);
        check_gate_closed("after the self-tests");

        // failing parts
        self_test(FLIPS, 45.0, 5, 1'b0, 1'b0);
        self_test(NEVER_FLIPS, 0.0, SATURATED, 1'b0, 1'b0);
        self_test(STUCK_LOW, 0.0, 0, 1'b0, 1'b0);

        // from mission mode, with a second st_start during the step
        pd_req = 1'b0;
        repeat (30) @(negedge clk);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b1);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b0);
        if (pd !== 1'b0 || rst_cf !== 1'b0) fail("mission mode not restored after a self-test");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1_000_000;
        fail("watchdog: sequence did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
