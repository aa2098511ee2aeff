* Bitco amplifier: telescopic OTA with its bias generator

* cmsp and cmsn are the CMFB sense inputs; the top ties them to outp and outn, and the cmloop
* bench breaks the common-mode loop there.
.subckt bitco_amp vdda vss iref vcm ginp ginn outp outn cmsp cmsn pd
xbias vdda vss iref pd vbn_tail vbp_load vbp_cas bias
xota vdda vss vcm ginp ginn outp outn cmsp cmsn pd vbn_tail vbp_load vbp_cas ota

* ESTIMATED WIRE LOADS
* Taken out once the core is drawn and extracted.
cw_vbn_tail vbn_tail vss 15f
cw_vbp_load vbp_load vss 15f
cw_vbp_cas vbp_cas vss 15f
cw_ginp ginp vss 10f
cw_ginn ginn vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends bitco_amp
