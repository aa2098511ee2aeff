// Maps the controller's clock gate onto the kit's integrated clock-gating cell.
module bitco_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
