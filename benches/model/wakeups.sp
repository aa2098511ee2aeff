bitco_ota on a gain-of-two switched-capacitor stage through 1000 wake-ups
.include header.spice
.include cells.spice
.include amp.spice
.include cycles.spice

* SUPPLIES
vdda vdda 0 {vdd}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 100

* CAPACITORS
* The kit's MIM capacitors: 2 pF in as two 1 pF units, 1 pF feedback, on each side.
xcin_p1 ginn bp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcin_p2 ginn bp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcf_p ginn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcin_n1 ginp bn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcin_n2 ginp bn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcf_n ginp outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
cloadp outp 0 2p
cloadn outn 0 2p

* SWITCHES
* Native devices, as in scnet: every terminal stays above 0.5 V, so a low gate turns them off.
* Reset shorts each Cf; sample puts the bottom plates on the input, hold puts them on vcm.
xrst_p ginn rst outp 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_n ginp rst outn 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_p bp smp vinp 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_n bn smp vinn 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhld_p bp hld vcm 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhld_n bn hld vcm 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* The ceiling only counts in the quiet part of each cycle, since the edges and the settling set
* shorter steps. With 10 ns in place of 2 ns every output at the check moves by under 0.4 uV, against
* a band of at least 100 uV.
tran 1n 1300u 0 10n
let vod = v(outp) - v(outn)
wrdata wakeups.txt vod
.endc
.end
