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
C {ipin.sym} -600 -520 0 0 {name=p8 lab=pd}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=vbn_tail}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=vbp_load}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=vbp_cas}
T {INPUT PAIR AND TAIL} 0 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1A L=0.75 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l12 lab=xn}
C {lab_pin.sym} -20 400 0 1 {name=l13 lab=ginp}
C {lab_pin.sym} 20 430 0 1 {name=l14 lab=cs}
C {lab_pin.sym} 20 400 0 1 {name=l15 lab=vss}
T {pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C} 90 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 400 0 0 {name=M2A L=0.75 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l16 lab=xp}
C {lab_pin.sym} 730 400 0 1 {name=l17 lab=ginn}
C {lab_pin.sym} 770 430 0 1 {name=l18 lab=cs}
C {lab_pin.sym} 770 400 0 1 {name=l19 lab=vss}
T {pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M2B L=0.75 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l20 lab=xp}
C {lab_pin.sym} 1480 400 0 1 {name=l21 lab=ginn}
C {lab_pin.sym} 1520 430 0 1 {name=l22 lab=cs}
C {lab_pin.sym} 1520 400 0 1 {name=l23 lab=vss}
T {pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C} 1590 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 400 0 0 {name=M1B L=0.75 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l24 lab=xn}
C {lab_pin.sym} 2230 400 0 1 {name=l25 lab=ginp}
C {lab_pin.sym} 2270 430 0 1 {name=l26 lab=cs}
C {lab_pin.sym} 2270 400 0 1 {name=l27 lab=vss}
T {pair, half of a side: 45 uA; 60/0.75 a side for W L 45 um2 and g_m 1.34 mS ff 85 C} 2340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M9 L=0.5 W=3.2 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l28 lab=cs}
C {lab_pin.sym} -20 800 0 1 {name=l29 lab=vbn_tail}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=vss}
T {tail, 18 reference units: 190 uA, V_DSAT 0.11-0.13 V} 90 810 0 0 0.2 0.2 {}
T {NMOS CASCODES} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=outn}
C {lab_pin.sym} -20 200 0 1 {name=l33 lab=vcasn}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=xn}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
T {cascode, 90 uA near weak inversion: V_DSAT 0.12 V ff 85 C; L 1 for g_m r_o 140} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 1480 200 0 1 {name=l37 lab=vcasn}
C {lab_pin.sym} 1520 230 0 1 {name=l38 lab=xp}
C {lab_pin.sym} 1520 200 0 1 {name=l39 lab=vss}
T {cascode, 90 uA near weak inversion: V_DSAT 0.12 V ff 85 C; L 1 for g_m r_o 140} 1590 210 0 0 0.2 0.2 {}
T {ADAPTIVE CASCODE BIAS} 3250 140 0 0 0.25 0.25 {}
T {M10 stands on the common source, so vcasn moves with it and the pair keeps} 3250 170 0 0 0.2 0.2 {}
T {V_DS1 = V_GS10 - V_GS3 = V_DSAT1 + 50 mV whatever the input common mode and corner} 3250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 400 0 0 {name=M10 L=1 W=1.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 370 0 1 {name=l40 lab=vcasn}
C {lab_pin.sym} 3230 400 0 1 {name=l41 lab=vcasn}
C {lab_pin.sym} 3270 430 0 1 {name=l42 lab=cs}
C {lab_pin.sym} 3270 400 0 1 {name=l43 lab=vss}
T {level shifter, 10 uA: V_GS10 = V_GS3 + V_DSAT1 + 55-75 mV} 3340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M11 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 30 0 1 {name=l44 lab=vcasn}
C {lab_pin.sym} 3230 0 0 1 {name=l45 lab=vbp_load}
C {lab_pin.sym} 3270 -30 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 3270 0 0 1 {name=l47 lab=vdda}
T {level-shifter feed 10 uA, M5 density} 3340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 400 0 0 {name=MCL3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 370 0 1 {name=l48 lab=vcasn}
C {lab_pin.sym} 4230 400 0 1 {name=l49 lab=pd}
C {lab_pin.sym} 4270 430 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} 4270 400 0 1 {name=l51 lab=vss}
T {clamp to vcm, not vss: 10 uA lifts 1.3 pF of cascode gates from 0 V in 150 ns} 4340 410 0 0 0.2 0.2 {}
T {LOAD REPLICA SINK} 8750 140 0 0 0.25 0.25 {}
T {The sink of the bias replica sits here, under a copy of the pair at vcm, so that it works} 8750 170 0 0 0.2 0.2 {}
T {at the tail's V_DS and the load tracks the tail at every corner.} 8750 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8750 400 0 0 {name=MLR L=0.75 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8770 370 0 1 {name=l52 lab=vbp_load}
C {lab_pin.sym} 8730 400 0 1 {name=l53 lab=vcm}
C {lab_pin.sym} 8770 430 0 1 {name=l54 lab=nl}
C {lab_pin.sym} 8770 400 0 1 {name=l55 lab=vss}
T {pair copy at M1 density} 8840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8750 700 0 0 {name=ML L=0.5 W=3.2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8770 670 0 1 {name=l56 lab=nl}
C {lab_pin.sym} 8730 700 0 1 {name=l57 lab=vbn_tail}
C {lab_pin.sym} 8770 730 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 8770 700 0 1 {name=l59 lab=vss}
T {3 tail units: 31.6 uA into the bias replica} 8840 710 0 0 0.2 0.2 {}
T {PMOS CASCODE LOAD} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l60 lab=sn}
C {lab_pin.sym} -20 -300 0 1 {name=l61 lab=vbp_load}
C {lab_pin.sym} 20 -330 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l63 lab=vdda}
T {load 100 uA (90 pair, 10 CMFB): V_DSAT 0.18 V ff 85 C, 100 um2 for offset} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M6 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l64 lab=sp}
C {lab_pin.sym} 1480 -300 0 1 {name=l65 lab=vbp_load}
C {lab_pin.sym} 1520 -330 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1520 -300 0 1 {name=l67 lab=vdda}
T {load 100 uA (90 pair, 10 CMFB): V_DSAT 0.18 V ff 85 C, 100 um2 for offset} 1590 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=M7 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l68 lab=outn}
C {lab_pin.sym} -20 -50 0 1 {name=l69 lab=vbp_cas}
C {lab_pin.sym} 20 -80 0 1 {name=l70 lab=sn}
C {lab_pin.sym} 20 -50 0 1 {name=l71 lab=vdda}
T {cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -50 0 0 {name=M8 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -20 0 1 {name=l72 lab=outp}
C {lab_pin.sym} 1480 -50 0 1 {name=l73 lab=vbp_cas}
C {lab_pin.sym} 1520 -80 0 1 {name=l74 lab=sp}
C {lab_pin.sym} 1520 -50 0 1 {name=l75 lab=vdda}
T {cascode 90 uA: V_DSAT 0.17 V ff 85 C, so M5 and M7 fit in 0.52 V at 1.62 V} 1590 -40 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 5500 -420 0 0 0.25 0.25 {}
T {Each output device is split in two halves that pull from sn and sp alike,} 5500 -390 0 0 0.2 0.2 {}
T {so only the output common mode steers the load. The vcm halves return to sr, a copy} 5500 -370 0 0 0.2 0.2 {}
T {of sn and sp, so that all halves see one V_DS and split the tail evenly at vcm.} 5500 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5500 -200 0 0 {name=MC1 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 1 {name=l76 lab=sn}
C {lab_pin.sym} 5480 -200 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 5520 -170 0 1 {name=l78 lab=ca}
C {lab_pin.sym} 5520 -200 0 1 {name=l79 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 5590 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6250 -200 0 0 {name=MC2 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6270 -230 0 1 {name=l80 lab=sp}
C {lab_pin.sym} 6230 -200 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 6270 -170 0 1 {name=l82 lab=ca}
C {lab_pin.sym} 6270 -200 0 1 {name=l83 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 6340 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7000 -200 0 0 {name=MC3 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 1 {name=l84 lab=sr}
C {lab_pin.sym} 6980 -200 0 1 {name=l85 lab=vcm}
C {lab_pin.sym} 7020 -170 0 1 {name=l86 lab=ca}
C {lab_pin.sym} 7020 -200 0 1 {name=l87 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 7090 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7750 -200 0 0 {name=MC4 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7770 -230 0 1 {name=l88 lab=sr}
C {lab_pin.sym} 7730 -200 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 7770 -170 0 1 {name=l90 lab=ca}
C {lab_pin.sym} 7770 -200 0 1 {name=l91 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 7840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5500 100 0 0 {name=MC5 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5520 70 0 1 {name=l92 lab=sn}
C {lab_pin.sym} 5480 100 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 5520 130 0 1 {name=l94 lab=cb}
C {lab_pin.sym} 5520 100 0 1 {name=l95 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 5590 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6250 100 0 0 {name=MC6 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6270 70 0 1 {name=l96 lab=sp}
C {lab_pin.sym} 6230 100 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 6270 130 0 1 {name=l98 lab=cb}
C {lab_pin.sym} 6270 100 0 1 {name=l99 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 6340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7000 100 0 0 {name=MC7 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7020 70 0 1 {name=l100 lab=sr}
C {lab_pin.sym} 6980 100 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} 7020 130 0 1 {name=l102 lab=cb}
C {lab_pin.sym} 7020 100 0 1 {name=l103 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 7090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7750 100 0 0 {name=MC8 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7770 70 0 1 {name=l104 lab=sr}
C {lab_pin.sym} 7730 100 0 1 {name=l105 lab=vcm}
C {lab_pin.sym} 7770 130 0 1 {name=l106 lab=cb}
C {lab_pin.sym} 7770 100 0 1 {name=l107 lab=vss}
T {half of a CMFB side, 5 uA: g_m/I_D 7.3, linear over 0.25 V; L 0.6 for the range} 7840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8750 -300 0 0 {name=M12 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8770 -270 0 1 {name=l108 lab=sr}
C {lab_pin.sym} 8730 -300 0 1 {name=l109 lab=vbp_load}
C {lab_pin.sym} 8770 -330 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 8770 -300 0 1 {name=l111 lab=vdda}
T {30 uA at M5 density: the vcm halves' 20 uA and 10 through M13} 8840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8750 -50 0 0 {name=M13 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8770 -20 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 8730 -50 0 1 {name=l113 lab=vbp_cas}
C {lab_pin.sym} 8770 -80 0 1 {name=l114 lab=sr}
C {lab_pin.sym} 8770 -50 0 1 {name=l115 lab=vdda}
T {holds sr at the V_SD of M5, as M7 does for sn and sp} 8840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 500 0 0 {name=MTC1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l116 lab=ca}
C {lab_pin.sym} 5480 500 0 1 {name=l117 lab=vbn_tail}
C {lab_pin.sym} 5520 530 0 1 {name=l118 lab=ta}
C {lab_pin.sym} 5520 500 0 1 {name=l119 lab=vss}
T {self cascode, holds MT near the tail's V_DS} 5590 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 700 0 0 {name=MT1 L=0.5 W=3.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 670 0 1 {name=l120 lab=ta}
C {lab_pin.sym} 5480 700 0 1 {name=l121 lab=vbn_tail}
C {lab_pin.sym} 5520 730 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 5520 700 0 1 {name=l123 lab=vss}
T {CMFB tail 20 uA, 2 reference units} 5590 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 500 0 0 {name=MTC2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7020 470 0 1 {name=l124 lab=cb}
C {lab_pin.sym} 6980 500 0 1 {name=l125 lab=vbn_tail}
C {lab_pin.sym} 7020 530 0 1 {name=l126 lab=tb}
C {lab_pin.sym} 7020 500 0 1 {name=l127 lab=vss}
T {self cascode, holds MT near the tail's V_DS} 7090 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 700 0 0 {name=MT2 L=0.5 W=3.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 670 0 1 {name=l128 lab=tb}
C {lab_pin.sym} 6980 700 0 1 {name=l129 lab=vbn_tail}
C {lab_pin.sym} 7020 730 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 7020 700 0 1 {name=l131 lab=vss}
T {CMFB tail 20 uA, 2 reference units} 7090 710 0 0 0.2 0.2 {}
T {POWER-DOWN} 3250 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -700 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -670 0 1 {name=l132 lab=pdb}
C {lab_pin.sym} 3230 -700 0 1 {name=l133 lab=pd}
C {lab_pin.sym} 3270 -730 0 1 {name=l134 lab=vdda}
C {lab_pin.sym} 3270 -700 0 1 {name=l135 lab=vdda}
T {pd inverter} 3340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -550 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -580 0 1 {name=l136 lab=pdb}
C {lab_pin.sym} 3230 -550 0 1 {name=l137 lab=pd}
C {lab_pin.sym} 3270 -520 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3270 -550 0 1 {name=l139 lab=vss}
T {pd inverter} 3340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 -700 0 0 {name=MCN1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -730 0 1 {name=l140 lab=outp}
C {lab_pin.sym} 4230 -700 0 1 {name=l141 lab=pd}
C {lab_pin.sym} 4270 -670 0 1 {name=l142 lab=vcm}
C {lab_pin.sym} 4270 -700 0 1 {name=l143 lab=vss}
T {output clamp, lvt gate: 5.7 kOhm at 1.62 V} 4340 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 -500 0 0 {name=MCP1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -470 0 1 {name=l144 lab=outp}
C {lab_pin.sym} 4230 -500 0 1 {name=l145 lab=pdb}
C {lab_pin.sym} 4270 -530 0 1 {name=l146 lab=vcm}
C {lab_pin.sym} 4270 -500 0 1 {name=l147 lab=vdda}
T {output clamp, lvt gate; L at the lvt minimum} 4340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -700 0 0 {name=MCN2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -730 0 1 {name=l148 lab=outn}
C {lab_pin.sym} 4980 -700 0 1 {name=l149 lab=pd}
C {lab_pin.sym} 5020 -670 0 1 {name=l150 lab=vcm}
C {lab_pin.sym} 5020 -700 0 1 {name=l151 lab=vss}
T {output clamp, lvt gate: 5.7 kOhm at 1.62 V} 5090 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -500 0 0 {name=MCP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -470 0 1 {name=l152 lab=outn}
C {lab_pin.sym} 4980 -500 0 1 {name=l153 lab=pdb}
C {lab_pin.sym} 5020 -530 0 1 {name=l154 lab=vcm}
C {lab_pin.sym} 5020 -500 0 1 {name=l155 lab=vdda}
T {output clamp, lvt gate; L at the lvt minimum} 5090 -490 0 0 0.2 0.2 {}
