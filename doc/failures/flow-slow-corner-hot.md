# Flow timed setup at the hot slow corner

The first flow set its slow corner to the kit's ss_100C_1v60 view, on the usual assumption that slow
and hot is the slowest. The routed controller of that run, timed again by flow/timing.tcl with each
view alone:

| view | setup slack | hold slack |
|---|---|---|
| ss_100C_1v60 (the flow's slow corner then) | 0.375 ns | 0.377 ns |
| ss_n40C_1v60 | 0.169 ns | 0.278 ns |
| ff_n40C_1v95 (the flow's fast corner) | 1.323 ns | 0.157 ns |
| ff_100C_1v95 | 1.297 ns | 0.172 ns |

Cause: at 1.60 V the kit's cells are slower cold than hot, so the flow repaired and reported setup at
a corner that is not the slowest.

Fix: the slow corner is ss_n40C_1v60. The flow bench then reports 0.303 ns of setup and 0.156 ns of
hold (`signoff sim signoff/bitco.toml flow --corner tt`). Timed at ss_100C_1v60, the same routed
design has 0.306 ns of setup and 0.141 ns of hold: the slow hot view has the least hold slack,
because the 5% derates act on its longer clock tree. It is met, but it lies outside the two corners
that the flow bench reports.
