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
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=M5D L=1 W=31.8 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -270 0 1 {name=l20 lab=dl}
C {lab_pin.sym} 1730 -300 0 1 {name=l21 lab=vbp_load}
C {lab_pin.sym} 1770 -330 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1770 -300 0 1 {name=l23 lab=vdda}
T {31.6 uA from the sink in ota at M5 density; 31.8 centres the CMFB share over corners} 1840 -290 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 5250 -300 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5270 -270 0 1 {name=l40 lab=pdb}
C {lab_pin.sym} 5230 -300 0 1 {name=l41 lab=pd}
C {lab_pin.sym} 5270 -330 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 5270 -300 0 1 {name=l43 lab=vdda}
T {pd inverter} 5340 -290 0 0 0.2 0.2 {}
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
