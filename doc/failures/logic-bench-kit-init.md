# Controller bench run without the kit's ngspice initialisation

The first run of the controller bench around the amplifier model printed "No compatibility mode
selected" in its ngspice log (typical model setting, tt). The bench is a command bench that writes
and runs its own decks, so ngspice found no .spiceinit in the run folder, and the kit's models were
read without the BSIM compatibility mode for nf against W that the kit's initialisation sets. The
scnet switches have four fingers. The figures of that run matched the later one (count 1, crossing
7.01 ns against 7.00 ns), so it was found in the log, not in a figure.

Cause: a bench set-up error. Decks that signoff runs get its initialisation; decks that a command
runs get none.

Fix: measure/logic.py copies the kit's ngspice initialisation (`sky130A/libs.tech/ngspice/spinit`)
into each run folder as .spiceinit, and the log now reads "Compatibility modes selected: hs a".
