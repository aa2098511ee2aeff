// Sequences bitco's power-down, feedback reset and input select, and runs its settling self-test.
`timescale 1ns/1ps

module bitco_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pgood,
    input  logic       pd_req,
    input  logic       rst_req,
    input  logic [1:0] sel_req,
    input  logic       st_start,
    input  logic       cmp,
    output logic       pd,
    output logic       rst_cf,
    output logic [1:0] sel,
    output logic       cmp_en,
    output logic       st_sdo,
    output logic       st_frame
);

    // TIMING IN CLOCKS
    // The count stops 40 clocks after the step so that the nine-clock report ends with the
    // 50-clock step hold. A part with no low sample by then reports a count of 255.
    localparam logic [4:0] WAKE_HOLD     = 5'd25;
    localparam logic [6:0] WAKE_CLOCKS   = 7'd30;
    localparam logic [6:0] PRESET_CLOCKS = 7'd10;
    localparam logic [6:0] ENABLE_LEAD   = 7'd3;
    localparam logic [6:0] COUNT_WINDOW  = 7'd40;
    localparam logic [6:0] STEP_CLOCKS   = 7'd50;

    localparam logic [6:0] STEP_EDGE    = WAKE_CLOCKS + PRESET_CLOCKS;
    localparam logic [6:0] ENABLE_EDGE  = STEP_EDGE - ENABLE_LEAD;
    localparam logic [6:0] WINDOW_END   = STEP_EDGE + COUNT_WINDOW;
    localparam logic [6:0] TEST_END     = STEP_EDGE + STEP_CLOCKS;
    localparam logic [7:0] COUNT_MAX    = 8'd255;
    localparam logic [7:0] PASS_LOW     = 8'd1;
    localparam logic [7:0] PASS_HIGH    = 8'd4;

    // INPUT SELECT CODES
    localparam logic [1:0] SEL_VCM      = 2'd1;
    localparam logic [1:0] SEL_TEST_NEG = 2'd2;
    localparam logic [1:0] SEL_TEST_POS = 2'd3;

    logic       gclk;
    logic       chip_rst_n;
    logic       released;
    logic       start_held;
    logic       testing, testing_next;
    logic [6:0] phase, phase_next;            // clocks since the self-test was accepted
    logic       waiting, waiting_next;        // step taken, no low cmp sample yet
    logic       read_high, read_high_next;    // cmp at the step edge
    logic [7:0] count, count_next;
    logic [4:0] hold, hold_next;
    logic [8:0] report, report_next;          // count then pass, MSB first
    logic       pd_q, rst_cf_q, cmp_en_q, st_frame_q;
    logic [1:0] sel_q;
    logic       pd_next, rst_cf_next, cmp_en_next, st_frame_next;
    logic [1:0] sel_next;
    logic       pass;

    // RESET
    // pgood low (a supply not good) resets the controller as rst_n low does.
    assign chip_rst_n = rst_n && pgood;

    // START REQUEST
    // st_start sets start_held without a clock, so that a pulse shorter than the wake is kept
    // until the self-test is accepted. A request during a self-test, or one that ends while rst_n
    // or pgood is low, is dropped.
    logic start_set;

    assign start_set = st_start && chip_rst_n;

    always_ff @(posedge gclk or negedge chip_rst_n or posedge start_set) begin
        if (!chip_rst_n)    start_held <= 1'b0;
        else if (start_set) start_held <= 1'b1;
        else                start_held <= start_held && !testing;
    end

    // CLOCK ENTRY
    // A static gate stops the clock in power-down with no self-test asked for, and the controller
    // then sits in reset. pd_req falling or st_start rising opens it at any phase of clk, so its
    // first pulse may be short: the release synchroniser below keeps that pulse from the state.
    // The clock also runs under rst_n or pgood low, so that each flop takes its reset at a clock
    // edge even where a simulator delivers no falling edge of the reset.
    logic run, gate_enable, sync_rst_n;

    assign run         = !pd_req || start_held || testing;
    assign gate_enable = !chip_rst_n || run;
    assign sync_rst_n  = chip_rst_n && run;

    bitco_clock_gate clock_gate (.clk(clk), .enable(gate_enable), .gated_clk(gclk));

    // RESET RELEASE
    // Two flops on the gated clock: the state leaves reset at the second gated edge after the
    // gate opens and first loads at the third.
    logic [1:0] release_sync;

    always_ff @(posedge gclk or negedge sync_rst_n) begin
        if (!sync_rst_n) release_sync <= 2'b00;
        else             release_sync <= {release_sync[0], 1'b1};
    end

    assign released = release_sync[1];

    // NEXT STATE
    assign pass = read_high && count >= PASS_LOW && count <= PASS_HIGH;

    always_comb begin
        testing_next   = testing;
        phase_next     = phase;
        waiting_next   = waiting;
        read_high_next = read_high;
        count_next     = count;
        report_next    = report << 1;
        st_frame_next  = 1'b0;

        if (!testing) begin
            if (start_held) begin
                testing_next = 1'b1;
                phase_next   = 7'd0;
            end
        end else if (phase == TEST_END - 7'd1) begin
            testing_next = 1'b0;
        end else begin
            phase_next = phase + 7'd1;
        end

        if (testing_next) begin
            if (phase_next == STEP_EDGE) begin
                read_high_next = cmp;
                waiting_next   = 1'b1;
            end else if (waiting && phase_next > STEP_EDGE) begin
                if (!cmp) begin
                    count_next   = {1'b0, phase_next - STEP_EDGE - 7'd1};
                    waiting_next = 1'b0;
                end else if (phase_next == WINDOW_END) begin
                    count_next   = COUNT_MAX;
                    waiting_next = 1'b0;
                end
            end

            if (phase_next == WINDOW_END + 7'd1) report_next = {count, pass};
            st_frame_next = phase_next > WINDOW_END;
        end else begin
            waiting_next = 1'b0;
            report_next  = 9'd0;
        end

        pd_next = testing_next ? 1'b0 : pd_req;

        if (pd_q && !pd_next) hold_next = WAKE_HOLD;
        else if (hold != 0)   hold_next = hold - 5'd1;
        else                  hold_next = 5'd0;

        if (testing_next) begin
            rst_cf_next = phase_next < WAKE_CLOCKS;
            if (phase_next < WAKE_CLOCKS)     sel_next = SEL_VCM;
            else if (phase_next < STEP_EDGE)  sel_next = SEL_TEST_NEG;
            else                              sel_next = SEL_TEST_POS;
            cmp_en_next = (phase_next >= ENABLE_EDGE && phase_next < STEP_EDGE) || waiting_next;
        end else begin
            rst_cf_next = pd_next || rst_req || hold_next != 0;
            // on vcm in power-down, as in reset, so that the stop after a self-test moves sel once
            sel_next    = pd_next ? SEL_VCM : sel_req;
            cmp_en_next = 1'b0;
        end
    end

    // REGISTERS
    always_ff @(posedge gclk or negedge released) begin
        if (!released) begin
            testing    <= 1'b0;
            phase      <= 7'd0;
            waiting    <= 1'b0;
            read_high  <= 1'b0;
            count      <= 8'd0;
            hold       <= 5'd0;
            report     <= 9'd0;
            pd_q       <= 1'b1;
            rst_cf_q   <= 1'b1;
            sel_q      <= SEL_VCM;
            cmp_en_q   <= 1'b0;
            st_frame_q <= 1'b0;
        end else begin
            testing    <= testing_next;
            phase      <= phase_next;
            waiting    <= waiting_next;
            read_high  <= read_high_next;
            count      <= count_next;
            hold       <= hold_next;
            report     <= report_next;
            pd_q       <= pd_next;
            rst_cf_q   <= rst_cf_next;
            sel_q      <= sel_next;
            cmp_en_q   <= cmp_en_next;
            st_frame_q <= st_frame_next;
        end
    end

    // OUTPUTS
    // rst_n and pgood force the reset state without waiting for a clock edge: the supply can ramp
    // before clk runs, and a co-simulator that starts with rst_n already low delivers no falling edge.
    assign pd       = pd_q || !chip_rst_n;
    assign rst_cf   = rst_cf_q || !chip_rst_n;
    assign sel      = chip_rst_n ? sel_q : SEL_VCM;
    assign cmp_en   = cmp_en_q && chip_rst_n;
    assign st_sdo   = report[8] && chip_rst_n;
    assign st_frame = st_frame_q && chip_rst_n;

endmodule
