# Latch clock gate drew vddd current in power-down

The first latch passed clk to the StrongARM through an integrated clock gate (sky130_fd_sc_hd__dlclkp_2).
Its latch and clock inverters switch on every clk edge, enable high or low, so the 100 MHz clock cost
current from vddd while the IP was powered down.

| run | vddd | vdda + vddd |
|---|---|---|
| `signoff sim signoff/bitco.toml pd --corner tt` (85 C), dlclkp_2 | 0.748 uA | 0.761 uA |
| `signoff sim signoff/bitco.toml pd --corner ff_hot`, dlclkp_2 | 0.817 uA | 0.923 uA |
| `signoff sim signoff/bitco.toml pd --corner ff_hot`, and2_2 | 0.008 uA | 0.114 uA |

All three are schematic figures. With the controller's own clock gate and flops added, the total would
have passed the 1 uA power-down budget.

Cause: a latch-based clock gate is clocked by the signal that it gates.

Fix: the StrongARM clock is now clk AND cmp_en (sky130_fd_sc_hd__and2_2), which is static while cmp_en
is low. The gate gives a shortened first pulse when cmp_en rises while clk is high. This is harmless
because the controller raises cmp_en three clocks before the step, so two whole evaluations precede
the read at the step edge. The project row `pd_total` now holds vdda plus vddd within 1 uA at 85 C.
