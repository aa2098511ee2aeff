* Bitco analog top: amplifier, switched-capacitor network, self-test latch, supply detector and
* level shifters

* pd, rst_cf, sel1 and sel0 arrive as vddd logic and reach the analog only through the shifters.
* pgood holds pd and rst_cf high on the vdda side until both supplies are good, whatever the vddd
* side reads, and pgood leaves as vddd logic.
.subckt bitco vdda vddd vss iref vcm vinp vinn vrefp vrefn outp outn pd rst_cf sel1 sel0 clk cmp_en cmp
+ pgood
xamp vdda vss iref vcm ginp ginn outp outn outp outn pd_a bitco_amp
xsc vdda vss vcm vinp vinn vrefp vrefn ginp ginn outp outn rst_cf_a sel1_a sel0_a pd_a scnet
xlatch vddd vss outp outn clk cmp_en cmp latch

* SUPPLY DETECTOR
xgood vdda vddd vss good hold pgood

* LEVEL SHIFTERS
xls_pd vddd vdda vss pd hold pd_a lshift
xls_rst vddd vdda vss rst_cf hold rst_cf_a lshift
xls_sel1 vddd vdda vss sel1 vss sel1_a lshift
xls_sel0 vddd vdda vss sel0 vss sel0_a lshift
xls_good vdda vddd vss good vss pgood lshift

* ESTIMATED WIRE LOADS
* pd_a runs to bias, ota and scnet, the other shifted signals to one block each.
cw_vcm vcm vss 20f
cw_cmp cmp vss 10f
cw_pd_a pd_a vss 30f
cw_rst_cf_a rst_cf_a vss 10f
cw_sel1_a sel1_a vss 10f
cw_sel0_a sel0_a vss 10f
cw_hold hold vss 10f
cw_good good vss 5f
cw_pgood pgood vss 10f
.ends bitco
