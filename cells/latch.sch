v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 120 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 160 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 200 0 0 {name=p_cmp_en lab=cmp_en}
C {opin.sym} -400 240 0 0 {name=p_cmp lab=cmp}
T {CLOCK GATE} 0 -200 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_2.sym} 0 0 0 0 {name=xgate VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 1 {name=l1 lab=clk}
C {lab_pin.sym} -60 20 0 1 {name=l2 lab=cmp_en}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=ck}
T {static while cmp_en is low, so a running clk costs no vddd current in power-down; 2x drives the tail and resets} 40 -60 0 0 0.2 0.2 {}
T {STRONGARM} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Minp L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l4 lab=dip}
C {lab_pin.sym} -20 600 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 20 630 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l7 lab=vss}
T {lvt 0.84/0.15 in two fingers: 0.25 mV kick into 2.7 pF, 0.45 ns decision at ss 1.62 V -40 C} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Minn L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l8 lab=din}
C {lab_pin.sym} 380 600 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 420 630 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 420 600 0 0 {name=l11 lab=vss}
T {matches Minp, two fingers of 0.42} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mtail L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 180 800 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 220 830 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l15 lab=vss}
T {2/0.15, two fingers, never limits the pair current} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mlatp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l16 lab=outa}
C {lab_pin.sym} -20 400 0 1 {name=l17 lab=outb}
C {lab_pin.sym} 20 430 0 0 {name=l18 lab=dip}
C {lab_pin.sym} 20 400 0 0 {name=l19 lab=vss}
T {minimum lvt, light output nodes; regenerates at 1.62 V cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Mlatn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l20 lab=outb}
C {lab_pin.sym} 380 400 0 1 {name=l21 lab=outa}
C {lab_pin.sym} 420 430 0 0 {name=l22 lab=din}
C {lab_pin.sym} 420 400 0 0 {name=l23 lab=vss}
T {matches Mlatp} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mldp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l24 lab=outa}
C {lab_pin.sym} -20 250 0 1 {name=l25 lab=outb}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vddd}
T {minimum, regenerative load} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=Mldn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l28 lab=outb}
C {lab_pin.sym} 380 250 0 1 {name=l29 lab=outa}
C {lab_pin.sym} 420 220 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 420 250 0 0 {name=l31 lab=vddd}
T {matches Mldp} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=Mrsa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l32 lab=outa}
C {lab_pin.sym} 780 250 0 1 {name=l33 lab=ck}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=vddd}
C {lab_pin.sym} 820 250 0 0 {name=l35 lab=vddd}
T {reset, minimum; 5 ns low phase} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=Mrsb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l36 lab=outb}
C {lab_pin.sym} 980 250 0 1 {name=l37 lab=ck}
C {lab_pin.sym} 1020 220 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 1020 250 0 0 {name=l39 lab=vddd}
T {reset, minimum} 1040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Mrsp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l40 lab=dip}
C {lab_pin.sym} 780 500 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 820 470 0 0 {name=l42 lab=vddd}
C {lab_pin.sym} 820 500 0 0 {name=l43 lab=vddd}
T {reset of the pair drain, no memory} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=Mrsn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l44 lab=din}
C {lab_pin.sym} 980 500 0 1 {name=l45 lab=ck}
C {lab_pin.sym} 1020 470 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 1020 500 0 0 {name=l47 lab=vddd}
T {reset of the pair drain, no memory} 1040 440 0 0 0.2 0.2 {}
T {SR LATCH AND OUTPUT} 1400 200 0 0 0.4 0.4 {}
T {outa falls when inp is above inn.} 1400 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 400 0 0 {name=xseta VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 400 0 1 {name=l48 lab=outa}
C {lab_pin.sym} 1440 400 0 0 {name=l49 lab=set}
T {equal load on both sides} 1440 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 600 0 0 {name=xsetb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 600 0 1 {name=l50 lab=outb}
C {lab_pin.sym} 1440 600 0 0 {name=l51 lab=clear}
T {equal load on both sides} 1440 540 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1700 400 0 0 {name=xq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 380 0 1 {name=l52 lab=clear}
C {lab_pin.sym} 1640 420 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 1760 400 0 0 {name=l54 lab=q}
T {1x, holds the decision between evaluations} 1740 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1700 600 0 0 {name=xqb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 580 0 1 {name=l55 lab=set}
C {lab_pin.sym} 1640 620 0 1 {name=l56 lab=q}
C {lab_pin.sym} 1760 600 0 0 {name=l57 lab=qb}
T {1x, as xq} 1740 540 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2000 400 0 0 {name=xout VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 400 0 1 {name=l58 lab=q}
C {lab_pin.sym} 2040 400 0 0 {name=l59 lab=cmp}
T {2x, drives the controller input and wiring} 2040 340 0 0 0.2 0.2 {}
