# Self-test request lost during reset release

The first whole-circuit run decoded one report frame where two self-tests were requested
(`signoff sim signoff/bitco.toml system --corner ss_cold`, schematic). The first st_start pulse
(32 to 38 ns) covered only the clock edge at 35 ns, which is the edge where the controller's
two-stage reset release completes. The registers were still held in reset at that edge, so the
request was not seen.

Cause: a bench timing error. The controller ignores st_start until two clock edges after rst_n rises.

Fix: the bench raises st_start from 52 to 58 ns, over the edge at 55 ns. The controller's port
table in the datasheet states that st_start must be high over a rising clk edge after the release.
