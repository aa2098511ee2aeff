// Sequences bitco's power-down, feedback reset and input select, and runs its settling self-test.
`timescale 1ns/1ps

module bitco_ctrl (
    input  logic       clk,
    input  logic       rst_n,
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
    logic       released;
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

    // CLOCK GATE
    // pd_req and st_start reach the gate enable without a register so that the idle clock can
    // stop and still reopen. Both are slow mission inputs, and the latch keeps the enable steady
    // while clk is high, so a late change delays the first gated pulse and never clips it.
    logic gate_enable;

    assign gate_enable = !pd_req || st_start || !released || testing || !pd_q;

    bitco_clock_gate clock_gate (.clk(clk), .enable(gate_enable), .gated_clk(gclk));

    // RESET RELEASE
    logic [1:0] release_sync;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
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
            if (st_start) begin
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
            sel_next    = sel_req;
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
    // rst_n forces the reset state without waiting for a clock edge: the supply can ramp before
    // clk runs, and a co-simulator that starts with rst_n already low delivers no falling edge.
    assign pd       = pd_q || !rst_n;
    assign rst_cf   = rst_cf_q || !rst_n;
    assign sel      = rst_n ? sel_q : SEL_VCM;
    assign cmp_en   = cmp_en_q && rst_n;
    assign st_sdo   = report[8] && rst_n;
    assign st_frame = st_frame_q && rst_n;

endmodule
