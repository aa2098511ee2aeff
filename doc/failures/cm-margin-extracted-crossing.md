# CM phase margin under 60 degrees at a crossing, extracted core

Run on the extracted core, the crossing fs_cold_high_supply (fs, 1.98 V, -40 C, passives low) gave
58.6 degrees of CM phase margin at zero differential output, against the 60 degrees of the
cm_phase_margin row (`make crossings`, 2026-12-25, commit 1917a08). The schematic gave 64.0 degrees
there, and the three sign-off corners 62 to 66 degrees on the extracted core.

Cause: the fold node cf and the mirror diodes ch and cw run on 2 to 4 uA, so their poles sit a few
times above the 17 MHz CM crossover, and the extraction adds about 20 fF to each. On the schematic,
40 fF more cost 4.4 degrees on cf, 3.5 on ch, 2.6 on cw and 1.8 on cg. A lower CMFB gain (MNM at two
units, or a narrower steered share) gave 11 degrees more but moved the output common mode by 20 to
24 mV, because the fold's balance point is tied to that gain.

Fix: the fold mirrors MVD, MVM, MND and MNM are 3.2/0.5 instead of 3.2/1, and the fold cascodes MFC
and MVC are at L 0.5. The capacitance on cf, ch and cw falls by about half at the same currents, so
the balance point does not move. On the extracted core fs_cold_high_supply gives 67.2 degrees. On
the schematic the sign-off corners give 75.0 / 76.4 / 73.8 degrees (tt / ss_cold / ff_hot), the
output CM sigma is 9.9 mV over 30 samples (was 9.4) and the wake-up 76 / 73 / 94 ns.
