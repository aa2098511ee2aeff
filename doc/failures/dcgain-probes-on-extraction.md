# dcgain bench fails on the extracted core

Once the core got its layout key in signoff/bitco.toml, the dcgain bench stopped with "no such vector
@m.xamp.xota.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]" (`signoff sim signoff/bitco.toml dcgain --corner
tt`, 2026-12-25). The extracted netlist renumbers its devices, so device probes exist only on the
schematic, while labelled nets keep their names.

Fix: dcgain reads the V_DS of one side's stack from the core's labelled nets (cs, xn, sn and the
outputs), which the layout labels in its top cell, and runs on the extracted core. The V_DS - V_DSAT
margins moved to the schematic bench margins, which `make crossings` runs.
