# Level shifter leaked through its short pfets at ff, 85 C

The first level shifter was drawn with every pfet_01v8 at L = 0.15 um. Each shifter stands in one
state for as long as the IP is powered down, and at ff, 85 C an off pfet at that length leaks:

| state, ff, 85 C (scratch deck around one shifter, schematic) | leak |
|---|---|
| in high, vdd_in 1.98 V: input inverter's pfet (0.84/0.15) off | 37 nA from vdd_in |
| out low, vdd_out 1.98 V: output pfet (2/0.15) off | 99 nA from vdd_out |

Five shifters would have taken up to 0.5 uA, against 0.02 uA for shifters and latch together in the
plan's power-down budget.

Cause: pfet_01v8 at minimum length. One device 1 um wide, gate on source, 1.98 V across, ff, 85 C,
leaks 52 nA at L = 0.15, 2.5 nA at L = 0.18, 2.6 pA at L = 0.25 and 0.1 pA at L = 0.35 (operating
points of single devices); nfet_01v8 at L = 0.15 leaks 0.05 nA per um there.

Fix: every pfet of lshift has L = 0.25, the widths grown to keep the edges. One shifter then draws at
most 0.34 nA at ff, 85 C in any settled state (in and hold either way, either supply 360 mV above the
other, vdd_in at 0 V), and the worst edge at ss_cold is 0.40 ns with vdda 1.98 V over vddd 1.62 V and
0.57 ns with vdda 1.62 V under vddd 1.98 V (`signoff sim signoff/bitco.toml lshift --corner ss_cold`,
schematic, both rows).
