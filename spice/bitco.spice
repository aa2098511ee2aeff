* Bitco analog top: amplifier, switched-capacitor network and self-test latch

.subckt bitco vdda vddd vss iref vcm vinp vinn vrefp vrefn outp outn pd rst_cf sel1 sel0 clk cmp_en cmp
xamp vdda vss iref vcm ginp ginn outp outn outp outn pd bitco_amp
xsc vdda vss vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf sel1 sel0 pd scnet
xlatch vddd vss outp outn clk cmp_en cmp latch

* ESTIMATED WIRE LOADS
cw_vcm vcm vss 20f
cw_cmp cmp vss 10f
.ends bitco
