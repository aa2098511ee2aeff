# Power-down bench slow and step-sensitive with the controller's transistors

With the synthesised controller (180 kit cells) in the power-down bench, the old run of 500 ns in
50 ps steps took 8 min 22 s at one corner (`signoff sim signoff/bitco.toml pd --corner tt`), nearly
all in the transient. Longer steps are not a way out: almost all of the vddd current is the charge
that the controller's clock gate (sky130_fd_sc_hd__dlclkp_1) moves on each clk edge, and large steps
overstate it.

| largest step (tt, 85 C, 60 to 100 ns) | vddd charge per clock period |
|---|---|
| 20 ps | 7.41 fC |
| 50 ps | 7.45 fC |
| 200 ps | 7.77 fC |

Cause: the run was sized for a bench with no controller, and its reading window started at 300 ns.

Fix: the bench keeps 50 ps steps, runs 200 ns and reads from 100 to 200 ns, after its post step has
checked that the controller left reset, that its gated clock stopped before the window, and that pd
and rst_cf stay high. A corner now takes about 3 min. Read at 100 to 200 ns, tt gives 0.764 uA
against 0.763 uA at 300 to 500 ns.
