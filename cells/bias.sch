v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=pd}
C {opin.sym} -600 -640 0 0 {name=p5 lab=vbn_tail}
C {opin.sym} -600 -600 0 0 {name=p6 lab=vbp_load}
C {opin.sym} -600 -560 0 0 {name=p7 lab=vbp_cas}
T {REFERENCE} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l9 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vbn_tail}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {series switch: lvt passes 10 uA at ss -40 C, 1.62 V, with its source at 0.78 V} 90 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MRC L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=vbn_tail}
C {lab_pin.sym} -20 200 0 1 {name=l13 lab=vbn_tail}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=nr}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=vss}
T {self cascode: lvt in weak inversion holds MR at about 0.2 V} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l16 lab=nr}
C {lab_pin.sym} -20 400 0 1 {name=l17 lab=vbn_tail}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l19 lab=vss}
T {reference 10 uA, the tail unit} 90 410 0 0 0.2 0.2 {}
T {LOAD REPLICA} 1750 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=M5D L=1 W=31.92 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -270 0 1 {name=l20 lab=dl}
C {lab_pin.sym} 1730 -300 0 1 {name=l21 lab=vbp_load}
C {lab_pin.sym} 1770 -330 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1770 -300 0 1 {name=l23 lab=vdda}
T {31.6 uA from the sink in ota at M5 density; 31.92 centres the output common mode between ss and ff} 1840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -50 0 0 {name=M7D L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -20 0 1 {name=l24 lab=vbp_load}
C {lab_pin.sym} 1730 -50 0 1 {name=l25 lab=vbp_cas}
C {lab_pin.sym} 1770 -80 0 1 {name=l26 lab=dl}
C {lab_pin.sym} 1770 -50 0 1 {name=l27 lab=vdda}
T {M7 density, so M5D sees the V_SD of M5} 1840 -40 0 0 0.2 0.2 {}
T {CASCODE GATE} 3500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -50 0 0 {name=M7X L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -20 0 1 {name=l28 lab=vbp_cas}
C {lab_pin.sym} 3480 -50 0 1 {name=l29 lab=vbp_cas}
C {lab_pin.sym} 3520 -80 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 3520 -50 0 1 {name=l31 lab=vdda}
T {diode from vdda: V_SG7X - V_SG7 = V_SD5 = V_DSAT5 + 45-85 mV} 3590 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 200 0 0 {name=MXC L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l32 lab=vbp_cas}
C {lab_pin.sym} 3480 200 0 1 {name=l33 lab=vbn_tail}
C {lab_pin.sym} 3520 230 0 1 {name=l34 lab=nx}
C {lab_pin.sym} 3520 200 0 1 {name=l35 lab=vss}
T {self cascode} 3590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MX L=0.5 W=3.2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l36 lab=nx}
C {lab_pin.sym} 3480 400 0 1 {name=l37 lab=vbn_tail}
C {lab_pin.sym} 3520 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=l39 lab=vss}
T {20 uA slews vbp_cas on wake} 3590 410 0 0 0.2 0.2 {}
T {POWER-DOWN} 5250 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5250 -300 0 0 {name=MPI L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 -270 0 1 {name=l40 lab=pdb}
C {lab_pin.sym} 5230 -300 0 1 {name=l41 lab=pd}
C {lab_pin.sym} 5270 -330 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 5270 -300 0 1 {name=l43 lab=vdda}
T {pd inverter; 2.5/0.35 drives pdb as 1/0.15 did (78 uA ss -40 C) and leaks under 1 pA in power-down, not 52 nA} 5340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5250 -100 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 -130 0 1 {name=l44 lab=pdb}
C {lab_pin.sym} 5230 -100 0 1 {name=l45 lab=pd}
C {lab_pin.sym} 5270 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 5270 -100 0 1 {name=l47 lab=vss}
T {pd inverter} 5340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5250 200 0 0 {name=MCT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 170 0 1 {name=l48 lab=vbn_tail}
C {lab_pin.sym} 5230 200 0 1 {name=l49 lab=pd}
C {lab_pin.sym} 5270 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 5270 200 0 1 {name=l51 lab=vss}
T {clamp to vss} 5340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -300 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -270 0 1 {name=l52 lab=vbp_load}
C {lab_pin.sym} 5980 -300 0 1 {name=l53 lab=pdb}
C {lab_pin.sym} 6020 -330 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 6020 -300 0 1 {name=l55 lab=vdda}
T {clamp to vdda} 6090 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6750 -300 0 0 {name=MCC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6770 -270 0 1 {name=l56 lab=vbp_cas}
C {lab_pin.sym} 6730 -300 0 1 {name=l57 lab=pdb}
C {lab_pin.sym} 6770 -330 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 6770 -300 0 1 {name=l59 lab=vdda}
T {clamp to vdda} 6840 -290 0 0 0.2 0.2 {}
T {WAKE KICK} 8000 -1300 0 0 0.25 0.25 {}
T {For about 40 ns after pd falls, kick is high: each bias node gets a raw current several times} 8000 -1270 0 0 0.2 0.2 {}
T {its own and, beside its diode, extra diode units that carry it at the node's final density,} 8000 -1250 0 0 0.2 0.2 {}
T {so the node slews fast and lands near its settled value. hold is charged in power-down and} 8000 -1230 0 0 0.2 0.2 {}
T {drained by MON afterwards; no branch conducts once it is low.} 8000 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -1150 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -1120 0 1 {name=l60 lab=hold}
C {lab_pin.sym} 7980 -1150 0 1 {name=l61 lab=pdb}
C {lab_pin.sym} 8020 -1180 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 8020 -1150 0 1 {name=l63 lab=vdda}
T {charges hold in power-down} 8090 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -850 0 0 {name=MON L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -880 0 1 {name=l64 lab=hold}
C {lab_pin.sym} 7980 -850 0 1 {name=l65 lab=pdb}
C {lab_pin.sym} 8020 -820 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 8020 -850 0 1 {name=l67 lab=vss}
T {drains hold after release with 6-7 uA from ss to ff, so the kick lasts 26-42 ns} 8090 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8750 -1000 0 0 {name=COS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 8750 -1030 0 1 {name=l68 lab=hold}
C {lab_pin.sym} 8750 -970 0 1 {name=l69 lab=vss}
T {0.2 pF on hold} 8840 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9500 -1150 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9520 -1120 0 1 {name=l70 lab=kickb}
C {lab_pin.sym} 9480 -1150 0 1 {name=l71 lab=pdb}
C {lab_pin.sym} 9520 -1180 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 9520 -1150 0 1 {name=l73 lab=vdda}
T {kickb = NAND(pdb, hold)} 9590 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10250 -1150 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10270 -1120 0 1 {name=l74 lab=kickb}
C {lab_pin.sym} 10230 -1150 0 1 {name=l75 lab=hold}
C {lab_pin.sym} 10270 -1180 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 10270 -1150 0 1 {name=l77 lab=vdda}
T {kickb = NAND(pdb, hold)} 10340 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9500 -850 0 0 {name=MGN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9520 -880 0 1 {name=l78 lab=kickb}
C {lab_pin.sym} 9480 -850 0 1 {name=l79 lab=pdb}
C {lab_pin.sym} 9520 -820 0 1 {name=l80 lab=gn}
C {lab_pin.sym} 9520 -850 0 1 {name=l81 lab=vss}
T {kickb = NAND(pdb, hold)} 9590 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9500 -600 0 0 {name=MGN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9520 -630 0 1 {name=l82 lab=gn}
C {lab_pin.sym} 9480 -600 0 1 {name=l83 lab=hold}
C {lab_pin.sym} 9520 -570 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 9520 -600 0 1 {name=l85 lab=vss}
T {kickb = NAND(pdb, hold)} 9590 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11000 -1150 0 0 {name=MGIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 11020 -1120 0 1 {name=l86 lab=kick}
C {lab_pin.sym} 10980 -1150 0 1 {name=l87 lab=kickb}
C {lab_pin.sym} 11020 -1180 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 11020 -1150 0 1 {name=l89 lab=vdda}
T {kick inverter; hvt, off in power-down: 66 pA at ff 85 C where pfet_01v8 1/0.15 leaks 52 nA; a longer pfet_01v8 stretched the kick} 11090 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 -850 0 0 {name=MGIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11020 -880 0 1 {name=l90 lab=kick}
C {lab_pin.sym} 10980 -850 0 1 {name=l91 lab=kickb}
C {lab_pin.sym} 11020 -820 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 11020 -850 0 1 {name=l93 lab=vss}
T {kick inverter} 11090 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -300 0 0 {name=MKR L=4 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -330 0 1 {name=l94 lab=kr}
C {lab_pin.sym} 7980 -300 0 1 {name=l95 lab=kick}
C {lab_pin.sym} 8020 -270 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 8020 -300 0 1 {name=l97 lab=vss}
T {raw reference of the vbn_tail kick: 44-58 uA from ss to ff with its gate at vdda} 8090 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -550 0 0 {name=MKRD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -520 0 1 {name=l98 lab=kr}
C {lab_pin.sym} 7980 -550 0 1 {name=l99 lab=kr}
C {lab_pin.sym} 8020 -580 0 1 {name=l100 lab=vdda}
C {lab_pin.sym} 8020 -550 0 1 {name=l101 lab=vdda}
T {kick mirror diode} 8090 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8750 -550 0 0 {name=MKRC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8770 -520 0 1 {name=l102 lab=kr}
C {lab_pin.sym} 8730 -550 0 1 {name=l103 lab=kick}
C {lab_pin.sym} 8770 -580 0 1 {name=l104 lab=vdda}
C {lab_pin.sym} 8770 -550 0 1 {name=l105 lab=vdda}
T {holds kr at vdda, so MKRM is off outside the kick} 8840 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9500 -300 0 0 {name=MKRM L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9520 -270 0 1 {name=l106 lab=vbn_tail}
C {lab_pin.sym} 9480 -300 0 1 {name=l107 lab=kr}
C {lab_pin.sym} 9520 -330 0 1 {name=l108 lab=vdda}
C {lab_pin.sym} 9520 -300 0 1 {name=l109 lab=vdda}
T {kick current into vbn_tail, 1:1} 9590 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10250 0 0 0 {name=MRK L=0.5 W=3.2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10270 -30 0 1 {name=l110 lab=vbn_tail}
C {lab_pin.sym} 10230 0 0 1 {name=l111 lab=vbn_tail}
C {lab_pin.sym} 10270 30 0 1 {name=l112 lab=rk}
C {lab_pin.sym} 10270 0 0 1 {name=l113 lab=vss}
T {four reference units beside MR for the kick current} 10340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10250 300 0 0 {name=MRKS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10270 270 0 1 {name=l114 lab=rk}
C {lab_pin.sym} 10230 300 0 1 {name=l115 lab=kick}
C {lab_pin.sym} 10270 330 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 10270 300 0 1 {name=l117 lab=vss}
T {switches MRK out after the kick} 10340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11000 0 0 0 {name=MKL L=4 W=0.42 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=l118 lab=vbp_load}
C {lab_pin.sym} 10980 0 0 1 {name=l119 lab=kick}
C {lab_pin.sym} 11020 30 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 11020 0 0 1 {name=l121 lab=vss}
T {vbp_load kick, 100-130 uA} 11090 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11750 -300 0 0 {name=M5K L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11770 -270 0 1 {name=l122 lab=lk}
C {lab_pin.sym} 11730 -300 0 1 {name=l123 lab=vbp_load}
C {lab_pin.sym} 11770 -330 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 11770 -300 0 1 {name=l125 lab=vdda}
T {carries the vbp_load kick near the replica's V_SG; L 0.5 keeps its gate load small} 11840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11750 0 0 0 {name=M5KS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11770 -30 0 1 {name=l126 lab=vbp_load}
C {lab_pin.sym} 11730 0 0 1 {name=l127 lab=kick}
C {lab_pin.sym} 11770 30 0 1 {name=l128 lab=lk}
C {lab_pin.sym} 11770 0 0 1 {name=l129 lab=vss}
T {switches M5K out after the kick} 11840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12500 0 0 0 {name=MKX L=4 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12520 -30 0 1 {name=l130 lab=vbp_cas}
C {lab_pin.sym} 12480 0 0 1 {name=l131 lab=kick}
C {lab_pin.sym} 12520 30 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 12520 0 0 1 {name=l133 lab=vss}
T {vbp_cas kick, 44-58 uA} 12590 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 13250 -300 0 0 {name=M7K L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 13270 -270 0 1 {name=l134 lab=xk}
C {lab_pin.sym} 13230 -300 0 1 {name=l135 lab=vbp_cas}
C {lab_pin.sym} 13270 -330 0 1 {name=l136 lab=vdda}
C {lab_pin.sym} 13270 -300 0 1 {name=l137 lab=vdda}
T {carries the vbp_cas kick near the V_SG of M7X} 13340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 13250 0 0 0 {name=M7KS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13270 -30 0 1 {name=l138 lab=vbp_cas}
C {lab_pin.sym} 13230 0 0 1 {name=l139 lab=kick}
C {lab_pin.sym} 13270 30 0 1 {name=l140 lab=xk}
C {lab_pin.sym} 13270 0 0 1 {name=l141 lab=vss}
T {switches M7K out after the kick} 13340 10 0 0 0.2 0.2 {}
