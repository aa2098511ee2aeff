v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd_in lab=vdd_in}
C {iopin.sym} -400 40 0 0 {name=p_vdd_out lab=vdd_out}
C {iopin.sym} -400 80 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 120 0 0 {name=p_in lab=in}
C {ipin.sym} -400 160 0 0 {name=p_hold lab=hold}
C {opin.sym} -400 200 0 0 {name=p_out lab=out}
T {Level shifter: out follows in, which is logic on vdd_in; hold, logic on vdd_out, forces out high.} 0 -320 0 0 0.2 0.2 {}
T {No branch conducts in a settled state, whichever supply is higher or absent. Every pfet has L 0.25:} 0 -300 0 0 0.2 0.2 {}
T {at L 0.15 a pfet_01v8 leaks 52 nA/um at ff, 1.98 V, 85 C, at L 0.25 2.6 pA/um.} 0 -280 0 0 0.2 0.2 {}
T {INPUT INVERTER ON VDD_IN} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd_in}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd_in}
T {raises inb onto MNA's 3 um gate in 50-80 ps, slow and cold} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 150 0 1 {name=l6 lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {minimum; turns MNA off while MNB sets the pair} 40 90 0 0 0.2 0.2 {}
T {HOLD INVERTER ON VDD_OUT} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPH L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=vdd_out}
C {lab_pin.sym} -20 600 0 1 {name=l10 lab=hold}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=holdb}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vdd_out}
T {minimum, drives MNC's gate only} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l13 lab=holdb}
C {lab_pin.sym} -20 750 0 1 {name=l14 lab=hold}
C {lab_pin.sym} 20 780 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l16 lab=vss}
T {minimum} 40 690 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIR ON VDD_OUT} 800 -200 0 0 0.4 0.4 {}
T {in high pulls b low and a rises; in low pulls a low. hold pulls b low and MNC cuts a's pull-down,} 800 -170 0 0 0.2 0.2 {}
T {so hold and in never fight. With vdd_in at 0 V both pull-downs are off and the pair keeps its state.} 800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd_out}
C {lab_pin.sym} 780 0 0 1 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd_out}
T {half the pull-downs' width at the longer L: they win at vdd_in 1.62 V against vdd_out 1.98 V, sf cold} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPB L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd_out}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=a}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd_out}
T {matches MPA} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=a}
C {lab_pin.sym} 780 200 0 1 {name=l26 lab=inb}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=cut}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {pull-down of a, twice MPA's width at minimum L; with MNC in series it still flips the pair} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MNC L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l29 lab=cut}
C {lab_pin.sym} 780 350 0 1 {name=l30 lab=holdb}
C {lab_pin.sym} 820 380 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l32 lab=vss}
T {series cut, off while hold is high; as wide as MNA} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l33 lab=b}
C {lab_pin.sym} 1580 200 0 1 {name=l34 lab=in}
C {lab_pin.sym} 1620 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l36 lab=vss}
T {pull-down of b, matches MNA} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MNF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l37 lab=b}
C {lab_pin.sym} 1580 350 0 1 {name=l38 lab=hold}
C {lab_pin.sym} 1620 380 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 350 0 0 {name=l40 lab=vss}
T {hold's pull-down of b; it meets MPB alone, since MNC has cut a's pull-down} 1640 290 0 0 0.2 0.2 {}
T {OUTPUT BUFFER ON VDD_OUT} 2400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP1 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=vdd_out}
C {lab_pin.sym} 2380 0 0 1 {name=l42 lab=a}
C {lab_pin.sym} 2420 30 0 0 {name=l43 lab=ab}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd_out}
T {first stage, a light load on a, which MPA alone charges} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l45 lab=ab}
C {lab_pin.sym} 2380 150 0 1 {name=l46 lab=a}
C {lab_pin.sym} 2420 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2420 150 0 0 {name=l48 lab=vss}
T {balances MP1} 2440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPO L=0.25 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l49 lab=vdd_out}
C {lab_pin.sym} 3180 0 0 1 {name=l50 lab=ab}
C {lab_pin.sym} 3220 30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 3220 0 0 0 {name=l52 lab=vdd_out}
T {drives pd's fan-out in bias, ota and scnet and its wire, rising within 1 ns slow and cold} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l53 lab=out}
C {lab_pin.sym} 3180 150 0 1 {name=l54 lab=ab}
C {lab_pin.sym} 3220 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3220 150 0 0 {name=l56 lab=vss}
T {the same load falling} 3240 90 0 0 0.2 0.2 {}
