v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=ginp}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=ginn}
C {opin.sym} -600 -600 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -560 0 0 {name=p7 lab=outn}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=cmsp}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=cmsn}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=pd}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=vbn_tail}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=vbp_load}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=vbp_cas}
T {INPUT PAIR AND TAIL} 0 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1A L=0.75 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l14 lab=xn}
C {lab_pin.sym} -20 400 0 1 {name=l15 lab=ginp}
C {lab_pin.sym} 20 430 0 1 {name=l16 lab=cs}
C {lab_pin.sym} 20 400 0 1 {name=l17 lab=vss}
T {pair, half of a side: 45 uA; 96/0.75 a side, W L 72 um2, g_m 1.50 mS ff 85 C for 80 MHz into 2.7 pF} 90 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 400 0 0 {name=M2A L=0.75 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l18 lab=xp}
C {lab_pin.sym} 730 400 0 1 {name=l19 lab=ginn}
C {lab_pin.sym} 770 430 0 1 {name=l20 lab=cs}
C {lab_pin.sym} 770 400 0 1 {name=l21 lab=vss}
T {pair, half of a side: 45 uA; 96/0.75 a side, W L 72 um2, g_m 1.50 mS ff 85 C for 80 MHz into 2.7 pF} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M2B L=0.75 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l22 lab=xp}
C {lab_pin.sym} 1480 400 0 1 {name=l23 lab=ginn}
C {lab_pin.sym} 1520 430 0 1 {name=l24 lab=cs}
C {lab_pin.sym} 1520 400 0 1 {name=l25 lab=vss}
T {pair, half of a side: 45 uA; 96/0.75 a side, W L 72 um2, g_m 1.50 mS ff 85 C for 80 MHz into 2.7 pF} 1590 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 400 0 0 {name=M1B L=0.75 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l26 lab=xn}
C {lab_pin.sym} 2230 400 0 1 {name=l27 lab=ginp}
C {lab_pin.sym} 2270 430 0 1 {name=l28 lab=cs}
C {lab_pin.sym} 2270 400 0 1 {name=l29 lab=vss}
T {pair, half of a side: 45 uA; 96/0.75 a side, W L 72 um2, g_m 1.50 mS ff 85 C for 80 MHz into 2.7 pF} 2340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M9 L=0.5 W=3.2 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l30 lab=cs}
C {lab_pin.sym} -20 800 0 1 {name=l31 lab=vbn_tail}
C {lab_pin.sym} 20 830 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l33 lab=vss}
T {tail, 18 reference units: 190 uA, V_DSAT 0.11-0.13 V} 90 810 0 0 0.2 0.2 {}
T {NMOS CASCODES} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.75 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=outn}
C {lab_pin.sym} -20 200 0 1 {name=l35 lab=vcasn}
C {lab_pin.sym} 20 230 0 1 {name=l36 lab=xn}
C {lab_pin.sym} 20 200 0 1 {name=l37 lab=vss}
T {cascode, 90 uA near weak inversion: V_DSAT 94 mV sf and ff 85 C for the low output edge; g_m r_o 122} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 L=0.75 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 1480 200 0 1 {name=l39 lab=vcasn}
C {lab_pin.sym} 1520 230 0 1 {name=l40 lab=xp}
C {lab_pin.sym} 1520 200 0 1 {name=l41 lab=vss}
T {cascode, 90 uA near weak inversion: V_DSAT 94 mV sf and ff 85 C for the low output edge; g_m r_o 122} 1590 210 0 0 0.2 0.2 {}
T {ADAPTIVE CASCODE BIAS} 3250 140 0 0 0.25 0.25 {}
T {M10 stands on the common source, so vcasn moves with it and the pair keeps} 3250 170 0 0 0.2 0.2 {}
T {V_DS1 = V_GS10 - V_GS3 = V_DSAT1 + 50 mV whatever the input common mode and corner} 3250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 400 0 0 {name=M10 L=1 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 370 0 1 {name=l42 lab=vcasn}
C {lab_pin.sym} 3230 400 0 1 {name=l43 lab=vcasn}
C {lab_pin.sym} 3270 430 0 1 {name=l44 lab=cs}
C {lab_pin.sym} 3270 400 0 1 {name=l45 lab=vss}
T {level shifter, 10 uA: V_GS10 = V_GS3 + V_DSAT1 + 50 mV (M1 margin 63-79 mV at the crossings); follows M3's size} 3340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M11 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 30 0 1 {name=l46 lab=vcasn}
C {lab_pin.sym} 3230 0 0 1 {name=l47 lab=vbp_load}
C {lab_pin.sym} 3270 -30 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 3270 0 0 1 {name=l49 lab=vdda}
T {level-shifter feed 10 uA, M5 density} 3340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4250 0 0 0 {name=MCL3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4270 30 0 1 {name=l50 lab=vcasn}
C {lab_pin.sym} 4230 0 0 1 {name=l51 lab=pdb}
C {lab_pin.sym} 4270 -30 0 1 {name=l52 lab=vdda}
C {lab_pin.sym} 4270 0 0 1 {name=l53 lab=vdda}
T {clamp to vdda: M10 pulls vcasn down to its level in a few ns, so the pair stays saturated on wake} 4340 10 0 0 0.2 0.2 {}
T {LOAD REPLICA SINK} 10750 140 0 0 0.25 0.25 {}
T {The sink of the bias replica sits here, under a copy of the pair at vcm, so that it works} 10750 170 0 0 0.2 0.2 {}
T {at the tail's V_DS and the load tracks the tail at every corner. ML1 over ML2 is six strings of} 10750 190 0 0 0.2 0.2 {}
T {two tail units: three units of current on four times their area, for the output common mode.} 10750 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10750 400 0 0 {name=MLR L=0.75 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 10770 370 0 1 {name=l54 lab=vbp_load}
C {lab_pin.sym} 10730 400 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 10770 430 0 1 {name=l56 lab=nl}
C {lab_pin.sym} 10770 400 0 1 {name=l57 lab=vss}
T {pair replica at vcm, 1.5 times the density of the widened pair; at its density (32/0.75) the CM sigma moved 0.03 mV} 10840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10750 700 0 0 {name=ML1 L=0.5 W=3.2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10770 670 0 1 {name=l58 lab=nl}
C {lab_pin.sym} 10730 700 0 1 {name=l59 lab=vbn_tail}
C {lab_pin.sym} 10770 730 0 1 {name=l60 lab=nm}
C {lab_pin.sym} 10770 700 0 1 {name=l61 lab=vss}
T {upper tail units of six strings} 10840 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10750 1000 0 0 {name=ML2 L=0.5 W=3.2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10770 970 0 1 {name=l62 lab=nm}
C {lab_pin.sym} 10730 1000 0 1 {name=l63 lab=vbn_tail}
C {lab_pin.sym} 10770 1030 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 10770 1000 0 1 {name=l65 lab=vss}
T {lower tail units: 29.6 uA into the bias replica} 10840 1010 0 0 0.2 0.2 {}
T {PMOS CASCODE LOAD} 0 -420 0 0 0.25 0.25 {}
T {M5 and M6 carry the fixed share from the replica; M5S and M6S carry the share that the CMFB steers.} 0 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l66 lab=sn}
C {lab_pin.sym} -20 -300 0 1 {name=l67 lab=vbp_load}
C {lab_pin.sym} 20 -330 0 1 {name=l68 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l69 lab=vdda}
T {fixed share 74 uA: V_DSAT 0.18 V ff 85 C, 80 um2 for offset} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=M5S L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -270 0 1 {name=l70 lab=sn}
C {lab_pin.sym} 730 -300 0 1 {name=l71 lab=cg}
C {lab_pin.sym} 770 -330 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 770 -300 0 1 {name=l73 lab=vdda}
T {steered share 15 uA (14-16 over corners); L 0.5 keeps the CMFB gate pole high} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M6 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l74 lab=sp}
C {lab_pin.sym} 1480 -300 0 1 {name=l75 lab=vbp_load}
C {lab_pin.sym} 1520 -330 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 1520 -300 0 1 {name=l77 lab=vdda}
T {fixed share 74 uA: V_DSAT 0.18 V ff 85 C, 80 um2 for offset} 1590 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=M6S L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -270 0 1 {name=l78 lab=sp}
C {lab_pin.sym} 2230 -300 0 1 {name=l79 lab=cg}
C {lab_pin.sym} 2270 -330 0 1 {name=l80 lab=vdda}
C {lab_pin.sym} 2270 -300 0 1 {name=l81 lab=vdda}
T {steered share 15 uA (14-16 over corners); L 0.5 keeps the CMFB gate pole high} 2340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=M7 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l82 lab=outn}
C {lab_pin.sym} -20 -50 0 1 {name=l83 lab=vbp_cas}
C {lab_pin.sym} 20 -80 0 1 {name=l84 lab=sn}
C {lab_pin.sym} 20 -50 0 1 {name=l85 lab=vdda}
T {cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -50 0 0 {name=M8 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -20 0 1 {name=l86 lab=outp}
C {lab_pin.sym} 1480 -50 0 1 {name=l87 lab=vbp_cas}
C {lab_pin.sym} 1520 -80 0 1 {name=l88 lab=sp}
C {lab_pin.sym} 1520 -50 0 1 {name=l89 lab=vdda}
T {cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V} 1590 -40 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 5500 -1300 0 0 0.25 0.25 {}
T {Two pairs compare each output with vcm. The output halves fold at cf and the vcm halves at cv,} 5500 -1270 0 0 0.2 0.2 {}
T {both under sources at M5 density and cascodes on vbp_cas. The vcm fold is mirrored into cf, so} 5500 -1250 0 0 0.2 0.2 {}
T {the current left for MND is the vcm halves' surplus over the output halves plus the 3.7 uA} 5500 -1230 0 0 0.2 0.2 {}
T {that MF draws above MV. The sense tails and the replica drop out of it. MNM takes it three} 5500 -1210 0 0 0.2 0.2 {}
T {times into the diode MPD, which drives the steered share with 1.5 times its current.} 5500 -1190 0 0 0.2 0.2 {}
T {The pairs sense the outputs through cmsp and cmsn, which the top ties to outp and outn;} 5500 -1170 0 0 0.2 0.2 {}
T {they are pins so that a bench can break the common-mode loop at the sense gates.} 5500 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 5500 -200 0 0 {name=MCA1 L=3.4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 1 {name=l90 lab=cf}
C {lab_pin.sym} 5480 -200 0 1 {name=l91 lab=cmsp}
C {lab_pin.sym} 5520 -170 0 1 {name=l92 lab=ca}
C {lab_pin.sym} 5520 -200 0 1 {name=l93 lab=vss}
T {sense half 5 uA: native, V_GS 0.5 V, g_m/I_D 6-8 for range; L over the 3.3 V native's 0.9 um, 8 um2 for 2.1 mV} 5590 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 6250 -200 0 0 {name=MCA2 L=3.4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 6270 -230 0 1 {name=l94 lab=cv}
C {lab_pin.sym} 6230 -200 0 1 {name=l95 lab=vcm}
C {lab_pin.sym} 6270 -170 0 1 {name=l96 lab=ca}
C {lab_pin.sym} 6270 -200 0 1 {name=l97 lab=vss}
T {sense half 5 uA: native, V_GS 0.5 V, g_m/I_D 6-8 for range; L over the 3.3 V native's 0.9 um, 8 um2 for 2.1 mV} 6340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7000 -200 0 0 {name=MCB1 L=3.4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 1 {name=l98 lab=cf}
C {lab_pin.sym} 6980 -200 0 1 {name=l99 lab=cmsn}
C {lab_pin.sym} 7020 -170 0 1 {name=l100 lab=cb}
C {lab_pin.sym} 7020 -200 0 1 {name=l101 lab=vss}
T {sense half 5 uA: native, V_GS 0.5 V, g_m/I_D 6-8 for range; L over the 3.3 V native's 0.9 um, 8 um2 for 2.1 mV} 7090 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7750 -200 0 0 {name=MCB2 L=3.4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 7770 -230 0 1 {name=l102 lab=cv}
C {lab_pin.sym} 7730 -200 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 7770 -170 0 1 {name=l104 lab=cb}
C {lab_pin.sym} 7770 -200 0 1 {name=l105 lab=vss}
T {sense half 5 uA: native, V_GS 0.5 V, g_m/I_D 6-8 for range; L over the 3.3 V native's 0.9 um, 8 um2 for 2.1 mV} 7840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 500 0 0 {name=MTCA L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l106 lab=ca}
C {lab_pin.sym} 5480 500 0 1 {name=l107 lab=vbn_tail}
C {lab_pin.sym} 5520 530 0 1 {name=l108 lab=ta}
C {lab_pin.sym} 5520 500 0 1 {name=l109 lab=vss}
T {self cascode, holds MTA near the tail's V_DS} 5590 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 700 0 0 {name=MTA L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 670 0 1 {name=l110 lab=ta}
C {lab_pin.sym} 5480 700 0 1 {name=l111 lab=vbn_tail}
C {lab_pin.sym} 5520 730 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 5520 700 0 1 {name=l113 lab=vss}
T {sense tail 10 uA, one unit; its error reaches both folds and cancels} 5590 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 500 0 0 {name=MTCB L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7020 470 0 1 {name=l114 lab=cb}
C {lab_pin.sym} 6980 500 0 1 {name=l115 lab=vbn_tail}
C {lab_pin.sym} 7020 530 0 1 {name=l116 lab=tb}
C {lab_pin.sym} 7020 500 0 1 {name=l117 lab=vss}
T {self cascode, holds MTB near the tail's V_DS} 7090 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 700 0 0 {name=MTB L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 670 0 1 {name=l118 lab=tb}
C {lab_pin.sym} 6980 700 0 1 {name=l119 lab=vbn_tail}
C {lab_pin.sym} 7020 730 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 7020 700 0 1 {name=l121 lab=vss}
T {sense tail 10 uA, one unit; its error reaches both folds and cancels} 7090 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -1150 0 0 {name=MF2 L=1 W=18.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -1120 0 1 {name=l122 lab=fm}
C {lab_pin.sym} 5480 -1150 0 1 {name=l123 lab=vbp_load}
C {lab_pin.sym} 5520 -1180 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 5520 -1150 0 1 {name=l125 lab=vdda}
T {upper half of two strings at M5 density} 5590 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -900 0 0 {name=MF1 L=1 W=18.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -870 0 1 {name=l126 lab=cf}
C {lab_pin.sym} 5480 -900 0 1 {name=l127 lab=vbp_load}
C {lab_pin.sym} 5520 -930 0 1 {name=l128 lab=fm}
C {lab_pin.sym} 5520 -900 0 1 {name=l129 lab=vdda}
T {15.7 uA into cf: the output halves' 10 uA, 1.8 for MVM and 3.7 for MND; 73 um2 for matching} 5590 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6250 -900 0 0 {name=MFC L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6270 -870 0 1 {name=l130 lab=ch}
C {lab_pin.sym} 6230 -900 0 1 {name=l131 lab=vbp_cas}
C {lab_pin.sym} 6270 -930 0 1 {name=l132 lab=cf}
C {lab_pin.sym} 6270 -900 0 1 {name=l133 lab=vdda}
T {cascode, holds cf near sn; L 0.5 halves the capacitance on cf, the CM loop's most sensitive pole} 6340 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -1150 0 0 {name=MV2 L=1 W=13.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -1120 0 1 {name=l134 lab=vm}
C {lab_pin.sym} 6980 -1150 0 1 {name=l135 lab=vbp_load}
C {lab_pin.sym} 7020 -1180 0 1 {name=l136 lab=vdda}
C {lab_pin.sym} 7020 -1150 0 1 {name=l137 lab=vdda}
T {upper half of two strings at M5 density} 7090 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -900 0 0 {name=MV1 L=1 W=13.7 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -870 0 1 {name=l138 lab=cv}
C {lab_pin.sym} 6980 -900 0 1 {name=l139 lab=vbp_load}
C {lab_pin.sym} 7020 -930 0 1 {name=l140 lab=vm}
C {lab_pin.sym} 7020 -900 0 1 {name=l141 lab=vdda}
T {12 uA into cv: the vcm halves' 10 uA and 1.8 for MVD; 55 um2 for matching} 7090 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7750 -900 0 0 {name=MVC L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7770 -870 0 1 {name=l142 lab=cw}
C {lab_pin.sym} 7730 -900 0 1 {name=l143 lab=vbp_cas}
C {lab_pin.sym} 7770 -930 0 1 {name=l144 lab=cv}
C {lab_pin.sym} 7770 -900 0 1 {name=l145 lab=vdda}
T {cascode, holds cv near sn; L 0.5 for the same reason as MFC} 7840 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8500 500 0 0 {name=MVD L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8520 470 0 1 {name=l146 lab=cw}
C {lab_pin.sym} 8480 500 0 1 {name=l147 lab=cw}
C {lab_pin.sym} 8520 530 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 8520 500 0 1 {name=l149 lab=vss}
T {vcm fold diode, 1.8 uA; L 0.5 keeps the cw pole above the CM crossover} 8590 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9250 500 0 0 {name=MVM L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9270 470 0 1 {name=l150 lab=cf}
C {lab_pin.sym} 9230 500 0 1 {name=l151 lab=cw}
C {lab_pin.sym} 9270 530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 9270 500 0 1 {name=l153 lab=vss}
T {takes the vcm fold's current from cf, 1:1} 9340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8500 100 0 0 {name=MND L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8520 70 0 1 {name=l154 lab=ch}
C {lab_pin.sym} 8480 100 0 1 {name=l155 lab=ch}
C {lab_pin.sym} 8520 130 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 8520 100 0 1 {name=l157 lab=vss}
T {output fold diode, 3.7 uA at balance; L 0.5 keeps the ch pole above the CM crossover} 8590 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9250 100 0 0 {name=MNM L=0.5 W=3.2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9270 70 0 1 {name=l158 lab=cg}
C {lab_pin.sym} 9230 100 0 1 {name=l159 lab=ch}
C {lab_pin.sym} 9270 130 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 9270 100 0 1 {name=l161 lab=vss}
T {current gain 3 into MPD; 3.2/0.5 units match MND within about 3%, 0.5 mV of CM sigma} 9340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8500 -900 0 0 {name=MPD L=0.5 W=6.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8520 -870 0 1 {name=l162 lab=cg}
C {lab_pin.sym} 8480 -900 0 1 {name=l163 lab=cg}
C {lab_pin.sym} 8520 -930 0 1 {name=l164 lab=vdda}
C {lab_pin.sym} 8520 -900 0 1 {name=l165 lab=vdda}
T {CMFB gate diode 11 uA; M5S and M6S are 1.5 times its width} 8590 -890 0 0 0.2 0.2 {}
T {POWER-DOWN} 3250 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -700 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -670 0 1 {name=l166 lab=pdb}
C {lab_pin.sym} 3230 -700 0 1 {name=l167 lab=pd}
C {lab_pin.sym} 3270 -730 0 1 {name=l168 lab=vdda}
C {lab_pin.sym} 3270 -700 0 1 {name=l169 lab=vdda}
T {pd inverter} 3340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -550 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -580 0 1 {name=l170 lab=pdb}
C {lab_pin.sym} 3230 -550 0 1 {name=l171 lab=pd}
C {lab_pin.sym} 3270 -520 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 3270 -550 0 1 {name=l173 lab=vss}
T {pd inverter} 3340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 -700 0 0 {name=MCN1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -730 0 1 {name=l174 lab=outp}
C {lab_pin.sym} 4230 -700 0 1 {name=l175 lab=pd}
C {lab_pin.sym} 4270 -670 0 1 {name=l176 lab=vcm}
C {lab_pin.sym} 4270 -700 0 1 {name=l177 lab=vss}
T {output clamp, lvt gate: 5.7 kOhm at 1.62 V} 4340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 -500 0 0 {name=MCP1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -470 0 1 {name=l178 lab=outp}
C {lab_pin.sym} 4230 -500 0 1 {name=l179 lab=pdb}
C {lab_pin.sym} 4270 -530 0 1 {name=l180 lab=vcm}
C {lab_pin.sym} 4270 -500 0 1 {name=l181 lab=vdda}
T {output clamp, lvt gate; L at the lvt minimum} 4340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -700 0 0 {name=MCN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -730 0 1 {name=l182 lab=outn}
C {lab_pin.sym} 4980 -700 0 1 {name=l183 lab=pd}
C {lab_pin.sym} 5020 -670 0 1 {name=l184 lab=vcm}
C {lab_pin.sym} 5020 -700 0 1 {name=l185 lab=vss}
T {output clamp, lvt gate: 5.7 kOhm at 1.62 V} 5090 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -500 0 0 {name=MCP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -470 0 1 {name=l186 lab=outn}
C {lab_pin.sym} 4980 -500 0 1 {name=l187 lab=pdb}
C {lab_pin.sym} 5020 -530 0 1 {name=l188 lab=vcm}
C {lab_pin.sym} 5020 -500 0 1 {name=l189 lab=vdda}
T {output clamp, lvt gate; L at the lvt minimum} 5090 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -850 0 0 {name=MCG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -820 0 1 {name=l190 lab=cg}
C {lab_pin.sym} 3230 -850 0 1 {name=l191 lab=pdb}
C {lab_pin.sym} 3270 -880 0 1 {name=l192 lab=vdda}
C {lab_pin.sym} 3270 -850 0 1 {name=l193 lab=vdda}
T {CMFB gate clamp to vdda, so the steered share is off} 3340 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -850 0 0 {name=MCH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -880 0 1 {name=l194 lab=ch}
C {lab_pin.sym} 3980 -850 0 1 {name=l195 lab=pd}
C {lab_pin.sym} 4020 -820 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 4020 -850 0 1 {name=l197 lab=vss}
T {fold diode clamp to vss} 4090 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4750 -850 0 0 {name=MCW L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4770 -880 0 1 {name=l198 lab=cw}
C {lab_pin.sym} 4730 -850 0 1 {name=l199 lab=pd}
C {lab_pin.sym} 4770 -820 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 4770 -850 0 1 {name=l201 lab=vss}
T {fold diode clamp to vss} 4840 -840 0 0 0.2 0.2 {}
