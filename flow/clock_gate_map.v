// Maps the controller's clock gate onto a kit AND gate, the clock on its upper input.
module bitco_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sky130_fd_sc_hd__and2_1 _TECHMAP_REPLACE_ (.A(clk), .B(enable), .X(gated_clk));

endmodule
