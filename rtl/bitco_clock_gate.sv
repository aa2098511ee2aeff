// Static clock gate: a plain AND. With the enable low the clock toggles only a gate input, whose
// charge comes from the clock's driver, so the stopped controller draws no vddd charge per edge.
// A late enable passes a short pulse; the controller's release synchroniser keeps it from the state.
`timescale 1ns/1ps

module bitco_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    assign gated_clk = clk && enable;

endmodule
