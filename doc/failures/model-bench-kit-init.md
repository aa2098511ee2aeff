# Model bench simulated the transistors without the kit's compatibility mode

The model bench wrote a .spiceinit into its run folder to load the compiled model. ngspice reads a
.spiceinit in its working folder in place of the one that signoff provides, so the fits and the
transistor half of the settling comparison ran without `set ngbehavior=hsa`, the kit's BSIM mode
for nf against W. Their logs said "No compatibility mode selected" (CI run of db6deab). The
transistor settling time there was 31.86 ns at tt, against 31.80 ns from the settle bench.

Cause: a bench set-up error. The command's own decks got no kit initialisation, and nothing checked
for it.

Fix: measure/spice.py writes the kit's ngspice initialisation, with the model's osdi line, into the
folder of every command bench's decks (model and logic). Its runner fails any run whose log lacks
"Compatibility modes selected: hs". The model bench now runs the settle bench's own deck, and its
transistor settling time is 31.80 ns at tt, the settle bench's figure. settle_error_pct is
0.68 / 0.22 / 0.65 % at tt / ss_cold / ff_hot (`signoff sim signoff/bitco.toml model`, core
extracted).
