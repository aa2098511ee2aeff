`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 10.0;
    localparam real SAMPLE_STEP = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;    // low from time zero with no falling edge, as d_cosim starts it
    logic       pgood = 1'b1;
    logic       pd_req, rst_req, st_start, cmp;
    logic [1:0] sel_req;
    logic       pd, rst_cf, cmp_en, st_sdo, st_frame;
    logic [1:0] sel;

    int   seed = 5;
    int   unknowns = 0;
    int   samples = 0;
    logic sampling = 1'b0;

    always #(PERIOD / 2.0) clk = !clk;

    bitco_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pgood(pgood), .pd_req(pd_req), .rst_req(rst_req), .sel_req(sel_req),
        .st_start(st_start), .cmp(cmp),
        .pd(pd), .rst_cf(rst_cf), .sel(sel), .cmp_en(cmp_en), .st_sdo(st_sdo), .st_frame(st_frame)
    );

    // OUTPUT SAMPLER
    // Samples sit 0.25 ns off the clock edges so that each one sees settled zero-delay outputs.
    initial begin
        #0.25;
        forever begin
            if (sampling) begin
                logic [6:0] outputs;
                outputs = {pd, rst_cf, sel, cmp_en, st_sdo, st_frame};
                samples++;
                for (int b = 0; b < 7; b++)
                    if ($isunknown(outputs[b])) unknowns++;
            end
            #(SAMPLE_STEP);
        end
    end

    // STIMULUS
    task automatic unknown_inputs();
        {pd_req, rst_req, sel_req, st_start, cmp} = 'x;
    endtask

    task automatic random_inputs(input int clocks);
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            if ($random(seed) % 40 == 0) pd_req = !pd_req;
            rst_req = $random(seed);
            sel_req = $random(seed);
            st_start = $random(seed) % 150 == 0;
            cmp = $random(seed);
        end
    endtask

    initial begin
        unknown_inputs();
        sampling = 1'b1;
        repeat (20) @(negedge clk);

        pd_req = 1'b0;
        random_inputs(10);
        @(posedge clk);
        #3.3 rst_n = 1'b1;
        random_inputs(2000);

        // a supply not good for a while, with the inputs still moving
        @(posedge clk);
        #6.1 pgood = 1'b0;
        random_inputs(30);
        @(posedge clk);
        #2.4 pgood = 1'b1;
        random_inputs(1000);

        @(posedge clk);
        #1.7 rst_n = 1'b0;
        unknown_inputs();
        repeat (10) @(negedge clk);
        pd_req = 1'b1;
        random_inputs(10);
        rst_n = 1'b1;
        random_inputs(1000);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
