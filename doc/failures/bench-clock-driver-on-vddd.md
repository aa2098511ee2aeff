# Bench clock driver counted in the power-down current

The first power-down bench showed 3.12 uA from vddd at tt, 85 C (`signoff sim signoff/bitco.toml pd
--corner tt`, schematic). Most of it was the bench's own clock buffer (sky130_fd_sc_hd__clkbuf_4),
which drives clk at 100 MHz and sat on vddd.

Cause: the clock comes from the bench, but its driver shared the IP's supply.

Fix: the benches put the clock driver on a supply of its own (clock_sup), so vddd carries only the
IP's current. The controller's output buffers stay on vddd, because they belong to the IP.
