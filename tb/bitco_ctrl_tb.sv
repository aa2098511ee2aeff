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
    localparam int WAKE_HOLD = 25;
    localparam int TEST_WAKE = 30;           // rst_cf clocks at the start of a self-test
    localparam int RELEASE_EDGES = 3;        // gated edges from the gate opening to the first state load
    localparam real START_WIDTH = 1.0;       // a st_start pulse shorter than a clock

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pgood = 1'b1;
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
        .clk(clk), .rst_n(rst_n), .pgood(pgood), .pd_req(pd_req), .rst_req(rst_req), .sel_req(sel_req),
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
    // A full gated pulse is half a period. The gate may open while clk is high, which gives a short
    // first pulse: the state flops must still be in reset there. It may close while clk is high,
    // which clips the last pulse: the controller must be back in reset at once.
    int      gated_edges = 0;
    int      short_pulses = 0;
    int      clipped_pulses = 0;
    realtime gated_rise = 0.0;
    realtime clk_rise = 0.0;
    logic    short_pulse = 1'b0;

    always @(posedge clk) clk_rise = $realtime;

    always @(posedge dut.gclk) begin
        gated_edges++;
        gated_rise = $realtime;
        short_pulse = $realtime - clk_rise > TOLERANCE;
        if (clk !== 1'b1) fail("gated clock rose without clk");
        if (short_pulse) begin
            short_pulses++;
            if (dut.released !== 1'b0) fail("a short first gated pulse reached the state flops");
        end
    end

    always @(negedge dut.gclk) begin
        if (clk === 1'b1) begin
            clipped_pulses++;
            #(TOLERANCE);
            if (dut.released !== 1'b0 || pd !== 1'b1 || rst_cf !== 1'b1)
                fail("gated clock clipped without a return to reset");
        end else if (!short_pulse && ($realtime - gated_rise - PERIOD / 2.0 > TOLERANCE ||
                                      PERIOD / 2.0 - ($realtime - gated_rise) > TOLERANCE)) begin
            fail($sformatf("gated clock pulse of %0.3f ns", $realtime - gated_rise));
        end
    end

    // EDGE OF EACH OUTPUT CHANGE
    // Gated edges counted when pd falls and when rst_cf falls, so that each wake counts its clocks.
    int pd_fall_edge = -1;
    int rst_cf_fall_edge = -1;

    always @(negedge pd) pd_fall_edge = gated_edges;
    always @(negedge rst_cf) rst_cf_fall_edge = gated_edges;

    // SELF-TEST
    // st_start is a pulse of start_width ns that rises start_phase ns after a rising clk edge. From
    // power-down the gate opens on it and the test is accepted at the third gated edge; in mission
    // mode it is accepted at the first gated edge after it. With on_pgood, st_start is already high
    // under pgood low, and pgood rises at start_phase instead; st_start falls start_width ns later.
    task automatic self_test(input int kind, input real zero_crossing, input int expected_count,
                             input logic expected_pass, input logic restart_during_step,
                             input real start_phase = 2.0, input real start_width = START_WIDTH,
                             input logic on_pgood = 1'b0);
        logic [8:0] frame_word;
        int         frame_bits;
        int         enable_end;
        logic       expected_enable;
        logic       expected_frame;
        logic [1:0] expected_sel;
        logic       from_pd;
        int         accept_edge;
        int         waited;

        part = kind;
        crossing = zero_crossing;
        frame_word = '0;
        frame_bits = 0;
        enable_end = expected_count == SATURATED ? STEP_INDEX + 40 : STEP_INDEX + 1 + expected_count;
        from_pd = pd_req;

        @(posedge clk);
        #(start_phase);
        accept_edge = gated_edges + (from_pd ? RELEASE_EDGES : 1);
        fork
            begin
                if (on_pgood) pgood = 1'b1;
                else          st_start = 1'b1;
                #(start_width) st_start = 1'b0;
            end
        join_none

        // up to the accepting edge: still in power-down when started from there
        waited = 0;
        @(negedge clk);
        while (gated_edges < accept_edge && waited < 10) begin
            if (from_pd && (pd !== 1'b1 || rst_cf !== 1'b1))
                fail($sformatf("st_start at %0.2f ns of clk: pd %b rst_cf %b before the test is accepted",
                               start_phase, pd, rst_cf));
            @(negedge clk);
            waited++;
        end
        if (gated_edges != accept_edge)
            fail($sformatf("st_start at %0.2f ns of clk: %0d gated edges to the accepting edge, not %0d",
                           start_phase, gated_edges - accept_edge + (from_pd ? RELEASE_EDGES : 1),
                           from_pd ? RELEASE_EDGES : 1));

        for (int i = 0; i < TEST_CLOCKS; i++) begin
            expected_sel = i < TEST_WAKE ? 2'd1 : (i < STEP_INDEX ? 2'd2 : 2'd3);
            expected_enable = (i >= STEP_INDEX - 3 && i < STEP_INDEX) ||
                              (i >= STEP_INDEX && i < enable_end);
            expected_frame = i > STEP_INDEX + 40;
            if (pd !== 1'b0 || rst_cf !== (i < TEST_WAKE) || sel !== expected_sel ||
                cmp_en !== expected_enable || st_frame !== expected_frame)
                fail($sformatf("self-test clock %0d: pd %b rst_cf %b sel %0d cmp_en %b st_frame %b",
                               i - STEP_INDEX, pd, rst_cf, sel, cmp_en, st_frame));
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
            @(negedge clk);
            st_start = restart_during_step && (i == STEP_INDEX + 5);
        end

        st_start = 1'b0;
        if (pd !== pd_req || rst_cf !== (pd_req || rst_req) || st_frame !== 1'b0 || st_sdo !== 1'b0 ||
            cmp_en !== 1'b0 || sel !== (pd_req ? 2'd1 : sel_req))
            fail("no return to mission mode after the report");

        if (frame_bits != 9)
            fail($sformatf("frame of %0d bits", frame_bits));
        if (frame_word[8:1] != expected_count || frame_word[0] !== expected_pass)
            fail($sformatf("crossing %0.1f ns: count %0d pass %b, expected count %0d pass %b",
                           zero_crossing, frame_word[8:1], frame_word[0], expected_count, expected_pass));
        else if (start_phase == 2.0)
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

    // A wake from a stopped clock: pd_req falls wake_phase ns after a rising clk edge; pd must fall
    // at the third gated edge and rst_cf 25 gated edges later. pd_req rises again at the same phase,
    // which must give power-down at once and stop the clock.
    task automatic wake_at_phase(input real wake_phase);
        int start_edge;
        int waited;

        @(posedge clk);
        #(wake_phase);
        start_edge = gated_edges;
        pd_req = 1'b0;
        waited = 0;
        while (pd !== 1'b0 && waited < 10) begin
            @(negedge clk);
            waited++;
        end
        repeat (WAKE_HOLD + 5) @(negedge clk);
        if (pd_fall_edge - start_edge != RELEASE_EDGES || rst_cf_fall_edge - pd_fall_edge != WAKE_HOLD)
            fail($sformatf("pd_req low at %0.2f ns of clk: pd falls at gated edge %0d, rst_cf %0d edges later",
                           wake_phase, pd_fall_edge - start_edge, rst_cf_fall_edge - pd_fall_edge));

        @(posedge clk);
        #(wake_phase);
        pd_req = 1'b1;
        #(TOLERANCE);
        if (pd !== 1'b1 || rst_cf !== 1'b1 || sel !== 2'd1 || cmp_en !== 1'b0)
            fail($sformatf("pd_req high at %0.2f ns of clk: no power-down at once", wake_phase));
        check_gate_closed("", 1'b0);
    endtask

    task automatic check_gate_closed(input string where, input logic report = 1'b1);
        int edges_before;

        repeat (3) @(negedge clk);
        edges_before = gated_edges;
        repeat (50) @(negedge clk);
        if (gated_edges != edges_before)
            fail($sformatf("%s: %0d gated clock edges while idle in power-down", where, gated_edges - edges_before));
        else if (dut.released !== 1'b0)
            fail($sformatf("%s: the controller is out of reset with its clock stopped", where));
        else if (report)
            $display("%s: gated clock stopped, controller in reset", where);
    endtask

    // PHASES OF CLK
    // Sixteen phases over the period, with a pair close on each side of both edges.
    localparam int PHASES = 16;
    real PHASE [PHASES] = '{0.1, 0.6, 1.25, 2.5, 3.1, 3.75, 4.4, 4.9,
                            5.1, 5.6, 6.25, 7.5, 8.1, 8.75, 9.4, 9.9};

    // SEQUENCE
    int held;
    int release_clocks;
    int short_before;
    int clipped_before;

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
        if (held != WAKE_HOLD) fail($sformatf("wake hold after reset of %0d clocks", held));

        check_pass_through(60);

        // pgood low with pd_req low: held in reset, at once and at every clock, then a full wake
        @(posedge clk);
        #3.3 pgood = 1'b0;
        #(TOLERANCE);
        if (pd !== 1'b1 || rst_cf !== 1'b1 || sel !== 2'd1 || cmp_en !== 1'b0 || st_frame !== 1'b0 ||
            st_sdo !== 1'b0)
            fail("pgood low does not reset the outputs at once");
        for (int i = 0; i < 20; i++) begin
            @(negedge clk);
            rst_req = $random(seed);
            sel_req = $random(seed);
            if (pd !== 1'b1 || rst_cf !== 1'b1 || sel !== 2'd1 || cmp_en !== 1'b0 || dut.released !== 1'b0)
                fail("controller out of reset under pgood low");
        end
        rst_req = 1'b0;
        @(posedge clk);
        #6.2 pgood = 1'b1;
        release_clocks = gated_edges;
        measure_wake_hold(held);
        $display("pgood low with pd_req low: held in reset; after pgood pd falls at gated edge %0d, rst_cf held %0d clocks",
                 pd_fall_edge - release_clocks, held);
        if (pd_fall_edge - release_clocks != RELEASE_EDGES || held != WAKE_HOLD)
            fail($sformatf("wake after pgood: pd falls at gated edge %0d, rst_cf held %0d clocks",
                           pd_fall_edge - release_clocks, held));

        // wake hold after a mission fall of pd
        @(negedge clk);
        pd_req = 1'b1;
        #(TOLERANCE);
        if (pd !== 1'b1 || rst_cf !== 1'b1) fail("pd_req high does not power down");
        check_gate_closed("idle in power-down");
        pd_req = 1'b0;
        measure_wake_hold(held);
        $display("mission wake: rst_cf held %0d clocks after pd falls", held);
        if (held != WAKE_HOLD) fail($sformatf("wake hold after pd falls of %0d clocks", held));

        // rst_req lowered 290 ns after pd_req, with pd_req falling just after an edge
        pd_req = 1'b1;
        rst_req = 1'b1;
        repeat (5) @(negedge clk);
        @(posedge clk);
        #0.1 pd_req = 1'b0;
        #289.9 rst_req = 1'b0;
        #(PERIOD + 0.1);
        if (rst_cf !== 1'b0) fail("rst_cf still high one clock after rst_req fell at 290 ns");

        // pd_req through every phase of clk
        pd_req = 1'b1;
        check_gate_closed("before the pd_req phases");
        short_before = short_pulses;
        clipped_before = clipped_pulses;
        for (int k = 0; k < PHASES; k++) wake_at_phase(PHASE[k]);
        $display("pd_req moved through %0d phases of clk: %0d short first pulses, %0d clipped pulses",
                 PHASES, short_pulses - short_before, clipped_pulses - clipped_before);
        if (short_pulses == short_before) fail("no phase opened the gate while clk was high");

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

        // st_start through every phase of clk, a short pulse and a long one, from power-down
        short_before = short_pulses;
        for (int k = 0; k < PHASES; k++) begin
            self_test(FLIPS, 13.0, 2, 1'b1, 1'b0, PHASE[k], START_WIDTH);
            self_test(FLIPS, 25.0, 3, 1'b1, 1'b0, PHASE[k], 25.0);
        end
        $display("st_start moved through %0d phases of clk from power-down: %0d short first pulses",
                 PHASES, short_pulses - short_before);
        if (short_pulses == short_before) fail("no st_start opened the gate while clk was high");
        check_gate_closed("after the st_start phases");

        // pgood rising during a self-test request: the test runs after pgood, with its full wake
        @(posedge clk);
        #1.7 pgood = 1'b0;
        repeat (5) @(negedge clk);
        st_start = 1'b1;
        repeat (10) @(negedge clk);
        if (pd !== 1'b1 || rst_cf !== 1'b1 || dut.testing !== 1'b0)
            fail("self-test request taken under pgood low");
        self_test(FLIPS, 25.0, 3, 1'b1, 1'b0, 7.3, 5.0, 1'b1);
        check_gate_closed("after the self-test started by pgood");

        // pgood falling during a self-test: reset at once, the test dropped, the clock stopped after
        @(posedge clk);
        #2.0 st_start = 1'b1;
        #(START_WIDTH) st_start = 1'b0;
        repeat (50) @(negedge clk);
        if (pd !== 1'b0 || dut.testing !== 1'b1) fail("self-test not running before pgood fell");
        #1.3 pgood = 1'b0;
        #(TOLERANCE);
        if (pd !== 1'b1 || rst_cf !== 1'b1 || sel !== 2'd1 || cmp_en !== 1'b0 || st_frame !== 1'b0 ||
            st_sdo !== 1'b0)
            fail("pgood low during a self-test does not reset the outputs at once");
        repeat (10) @(negedge clk);
        pgood = 1'b1;
        check_gate_closed("after pgood fell during a self-test");

        // from mission mode, with a second st_start during the step
        pd_req = 1'b0;
        repeat (30) @(negedge clk);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b1);
        self_test(FLIPS, 13.0, 2, 1'b1, 1'b0);
        if (pd !== 1'b0 || rst_cf !== 1'b0) fail("mission mode not restored after a self-test");

        // st_start through every phase of clk in mission mode
        for (int k = 0; k < PHASES; k++) self_test(FLIPS, 7.0, 1, 1'b1, 1'b0, PHASE[k], START_WIDTH);
        $display("st_start moved through %0d phases of clk in mission mode", PHASES);
        if (pd !== 1'b0 || rst_cf !== 1'b0) fail("mission mode not restored after the st_start phases");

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
