* Bitco amplifier: telescopic OTA with its bias generator

* cmsp and cmsn are the CMFB sense inputs; the top ties them to outp and outn, and the cmloop
* bench breaks the common-mode loop there.
.subckt bitco_amp vdda vss iref vcm ginp ginn outp outn cmsp cmsn pd
xbias vdda vss iref pd vbn_tail vbp_load vbp_cas bias
xota vdda vss vcm ginp ginn outp outn cmsp cmsn pd vbn_tail vbp_load vbp_cas ota

* ESTIMATED WIRE LOADS
* The core is drawn and its extraction carries its own wiring of the gates and outputs. The bias
* lines run from the bias generator, which is not drawn, into the core.
cw_vbn_tail vbn_tail vss 15f
cw_vbp_load vbp_load vss 15f
cw_vbp_cas vbp_cas vss 15f
.ends bitco_amp
