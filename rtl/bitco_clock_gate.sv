// Latch-based clock gate: the enable is taken while the clock is low, so the gated clock never clips.
`timescale 1ns/1ps

module bitco_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_held;

    always_latch begin
        if (!clk) enable_held = enable;
    end

    assign gated_clk = clk && enable_held;

endmodule
