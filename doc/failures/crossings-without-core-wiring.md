# Crossings ran without the core's wiring

When the core was drawn, the estimated wire loads of its gates and outputs were taken out of
spice/bitco_amp.spice, since the extraction carries that wiring. The crossings configuration still
simulated the core's schematic, so its AC and transient benches (loop, cmloop, settle, wake) ran
with no wiring at all on those nets (`make crossings` of 2026-12-25 on commit c60c083).

Fix: sweeps/crossings.toml gives the core its layout key, as signoff/bitco.toml does, and every bench
of the crossings runs on the extracted core except margins, which probes devices and needs the
schematic. The DC record offset200 stays on the schematic and says so. dcgain30 runs on the
extracted core, at ff_hot and at the two hot low-supply crossings, as the row dc_gain judges it.
