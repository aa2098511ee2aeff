v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdda lab=vdda}
C {ipin.sym} -400 40 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -400 80 0 0 {name=p_vss lab=vss}
C {opin.sym} -400 120 0 0 {name=p_good lab=good}
C {opin.sym} -400 160 0 0 {name=p_hold lab=hold}
T {vdda-good detector: good rises once vdda is above its trip and vddd is above about 1.2 V; hold is its complement.} 0 -700 0 0 0.2 0.2 {}
T {Self-biased by native devices, which conduct at zero gate drive: no start-up state without current, and iref is not used.} 0 -680 0 0 0.2 0.2 {}
T {A's stack is a thick-oxide pfet diode over a thin nfet diode at the current of 1/0.9 natives; the pair's V_GS holds its trip between 1.47 and 1.53 V at ss, tt and ff from -40 to 85 C.} 0 -660 0 0 0.2 0.2 {}
T {A sets good and runs at 40 nA (ss, cold) to microamperes (ff, hot), so it answers within 2 us; it is cut once B also reads good. B holds good on 20 nA (ff, hot).} 0 -640 0 0 0.2 0.2 {}
T {Mirror ratios are set by repeated units (mult), never by width: in weak inversion a wider pfet is not a scaled copy. Every pfet has L >= 0.25.} 0 -620 0 0 0.2 0.2 {}
T {A: SENSE STACK, POWERED WHILE NOT CONFIRMED} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSA L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=gsw}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=va}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {A's supply switch, off once ok and B agree; A draws up to 5 uA fast and hot, for the microseconds until then} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MA1 L=0.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=ln1 lab=va}
C {lab_pin.sym} -20 200 0 1 {name=ln2 lab=xa}
C {lab_pin.sym} 20 230 0 0 {name=ln3 lab=xa}
C {lab_pin.sym} 20 200 0 0 {name=ln4 lab=vdda}
T {upper diode, two units; the thick oxide's V_SG moves least with process and temperature at the natives' current} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MA2 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=ln5 lab=xa}
C {lab_pin.sym} -20 400 0 1 {name=ln6 lab=xa}
C {lab_pin.sym} 20 430 0 0 {name=ln7 lab=za}
C {lab_pin.sym} 20 400 0 0 {name=ln8 lab=vss}
T {lower diode, two units; with MA1 it sets the trip, both at the narrowest width, which lifts it to 1.51 V slow and cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=MZ L=0.9 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=ln9 lab=za}
C {lab_pin.sym} -20 600 0 1 {name=ln10 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=ln11 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=ln12 lab=vss}
T {stack sink: four 1/0.9 natives at zero gate drive, 38 nA each slow and cold, 2.4 uA fast and hot (0.42 wide spreads 800 times)} 40 540 0 0 0.2 0.2 {}
T {A: COMPARISON} 1200 -400 0 0 0.4 0.4 {}
T {MC copies the stack's current onto wa against native pairs; wa stays low with A unpowered or below its trip,} 1200 -370 0 0 0.2 0.2 {}
T {so no alive signal is needed. The stack reads above its trip once it carries two pairs' current (one once A reads above).} 1200 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MC L=0.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=ln13 lab=va}
C {lab_pin.sym} 1180 200 0 1 {name=ln14 lab=xa}
C {lab_pin.sym} 1220 230 0 0 {name=ln15 lab=wa}
C {lab_pin.sym} 1220 200 0 0 {name=ln16 lab=vdda}
T {mirror of MA1, the same two units} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 600 0 0 {name=MDT L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=ln17 lab=wa}
C {lab_pin.sym} 1180 600 0 1 {name=ln18 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=ln19 lab=dm}
C {lab_pin.sym} 1220 600 0 0 {name=ln20 lab=vss}
T {pull-down pair: a pair cuts the drain-voltage effect, so wa switches sharply} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 800 0 0 {name=MDB L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=ln21 lab=dm}
C {lab_pin.sym} 1180 800 0 1 {name=ln22 lab=vss}
C {lab_pin.sym} 1220 830 0 0 {name=ln23 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=ln24 lab=vss}
T {lower half of the pair} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 600 0 0 {name=MXT L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=ln25 lab=wa}
C {lab_pin.sym} 1980 600 0 1 {name=ln26 lab=vss}
C {lab_pin.sym} 2020 630 0 0 {name=ln27 lab=dn}
C {lab_pin.sym} 2020 600 0 0 {name=ln28 lab=vss}
T {second pair while A reads below its trip: A's own hysteresis} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 800 0 0 {name=MXB L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=ln29 lab=dn}
C {lab_pin.sym} 1980 800 0 1 {name=ln30 lab=vss}
C {lab_pin.sym} 2020 830 0 0 {name=ln31 lab=dx}
C {lab_pin.sym} 2020 800 0 0 {name=ln32 lab=vss}
T {lower half of the pair} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MDS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=ln33 lab=dx}
C {lab_pin.sym} 1980 1000 0 1 {name=ln34 lab=ab}
C {lab_pin.sym} 2020 1030 0 0 {name=ln35 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=ln36 lab=vss}
T {minimum switch, on while ab is high} 2040 940 0 0 0.2 0.2 {}
T {B: SENSE STACK, ALWAYS ON} 5400 -400 0 0 0.4 0.4 {}
T {Two pfet diodes on one native; wb rises once the stack carries more than the native pair on wb. Its falling trip lies} 5400 -370 0 0 0.2 0.2 {}
T {60 mV or more below A's rising trip, and it draws 13 nA plus 7 nA fast and hot. Slow and cold it answers in about 2 ms, and A stays on till then.} 5400 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 200 0 0 {name=MB1 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 5380 200 0 1 {name=l68 lab=xb}
C {lab_pin.sym} 5420 230 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 5420 200 0 0 {name=l70 lab=vdda}
T {upper diode and mirror unit for MBW, MST, MSB, MI2P; 1/1.5 sits flat near 1.39 V on the 1/4 native, below A off the corners too} 5440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 400 0 0 {name=MB2 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 0 0 {name=l71 lab=xb}
C {lab_pin.sym} 5380 400 0 1 {name=l72 lab=zb}
C {lab_pin.sym} 5420 430 0 0 {name=l73 lab=zb}
C {lab_pin.sym} 5420 400 0 0 {name=l74 lab=xb}
T {lower diode in its own nwell, which lowers B's trip} 5440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 5400 600 0 0 {name=MBZ L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 5420 570 0 0 {name=l75 lab=zb}
C {lab_pin.sym} 5380 600 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 5420 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 5420 600 0 0 {name=l78 lab=vss}
T {stack sink: 15 pA ss cold to 13 nA ff hot, B's share of the 50 nA} 5440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 200 0 0 {name=MBW L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 170 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 6180 200 0 1 {name=l80 lab=xb}
C {lab_pin.sym} 6220 230 0 0 {name=l81 lab=wb}
C {lab_pin.sym} 6220 200 0 0 {name=l82 lab=vdda}
T {one unit, copies the stack's current onto wb} 6240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 6200 600 0 0 {name=MWT L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 6220 570 0 0 {name=l83 lab=wb}
C {lab_pin.sym} 6180 600 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 6220 630 0 0 {name=l85 lab=wm}
C {lab_pin.sym} 6220 600 0 0 {name=l86 lab=vss}
T {a pair of the stack's native, half its current: wb rises when the stack carries half the sink's current} 6240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 6200 800 0 0 {name=MWB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 6220 770 0 0 {name=l87 lab=wm}
C {lab_pin.sym} 6180 800 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 6220 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 6220 800 0 0 {name=l90 lab=vss}
T {lower half of the pair} 6240 740 0 0 0.2 0.2 {}
T {VDDD SENSE} 7200 -400 0 0 0.4 0.4 {}
T {vddd drives gates only. u follows vddd less a thick V_GS; s falls once u turns MN1 on against MST/MSB and MVP.} 7200 -370 0 0 0.2 0.2 {}
T {MN2 adds to the pull-down while good, for hysteresis. MVP pulls s up at once when vddd falls well below vdda.} 7200 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 200 0 0 {name=MVF L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 170 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 7180 200 0 1 {name=l92 lab=vddd}
C {lab_pin.sym} 7220 230 0 0 {name=l93 lab=u}
C {lab_pin.sym} 7220 200 0 0 {name=l94 lab=vss}
T {follower on vddd; wide, so that its gate drags u down with vddd} 7240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7200 600 0 0 {name=MVU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 7220 570 0 0 {name=l95 lab=u}
C {lab_pin.sym} 7180 600 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 7220 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 7220 600 0 0 {name=l98 lab=vss}
T {follower load, 1.6 nA ff hot; holds u at 0 V without vddd} 7240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=MVP L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 0 {name=l99 lab=vp}
C {lab_pin.sym} 7980 0 0 1 {name=l100 lab=vddd}
C {lab_pin.sym} 8020 30 0 0 {name=l101 lab=s}
C {lab_pin.sym} 8020 0 0 0 {name=l102 lab=vdda}
T {vddd well below vdda: s up at once; two L=16 in series, so near the vddd trip they add under 15 nA fast and hot} 8040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -200 0 0 {name=MVP2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 0 {name=l99b lab=vdda}
C {lab_pin.sym} 7980 -200 0 1 {name=l100b lab=vddd}
C {lab_pin.sym} 8020 -170 0 0 {name=l101b lab=vp}
C {lab_pin.sym} 8020 -200 0 0 {name=l102b lab=vdda}
T {upper half of MVP} 8040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 0 0 0 {name=MS1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 -30 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 8780 0 0 1 {name=l104 lab=ok}
C {lab_pin.sym} 8820 30 0 0 {name=l105 lab=s}
C {lab_pin.sym} 8820 0 0 0 {name=l106 lab=vdda}
T {not ok: s high, as the logic's pfets} 8840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -200 0 0 {name=MST L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 -230 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 9580 -200 0 1 {name=l108 lab=xb}
C {lab_pin.sym} 9620 -170 0 0 {name=l109 lab=sp}
C {lab_pin.sym} 9620 -200 0 0 {name=l110 lab=vdda}
T {s pull-up: two of B's units in series, about half B's current} 9640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 0 0 0 {name=MSB L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9620 -30 0 0 {name=l111 lab=sp}
C {lab_pin.sym} 9580 0 0 1 {name=l112 lab=xb}
C {lab_pin.sym} 9620 30 0 0 {name=l113 lab=s}
C {lab_pin.sym} 9620 0 0 0 {name=l114 lab=vdda}
T {lower unit of the series pair} 9640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 400 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8020 370 0 0 {name=l115 lab=s}
C {lab_pin.sym} 7980 400 0 1 {name=l116 lab=u}
C {lab_pin.sym} 8020 430 0 0 {name=l117 lab=sm}
C {lab_pin.sym} 8020 400 0 0 {name=l118 lab=vss}
T {thick, 2/1: with MVF it puts the vddd trip near 1.0 to 1.3 V and pulls s down within 2 us slow and cold; wider lets more of MVP's current through near the trip fast and hot} 8040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8800 400 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8820 370 0 0 {name=l119 lab=s}
C {lab_pin.sym} 8780 400 0 1 {name=l120 lab=u}
C {lab_pin.sym} 8820 430 0 0 {name=l121 lab=sh}
C {lab_pin.sym} 8820 400 0 0 {name=l122 lab=vss}
T {adds half again to the pull-down while good: enough feedback that s never rests mid-rail, where MI3 would conduct} 8840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 600 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8820 570 0 0 {name=l123 lab=sh}
C {lab_pin.sym} 8780 600 0 1 {name=l124 lab=good}
C {lab_pin.sym} 8820 630 0 0 {name=l125 lab=sm}
C {lab_pin.sym} 8820 600 0 0 {name=l126 lab=vss}
T {minimum switch} 8840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 800 0 0 {name=MNK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 770 0 0 {name=l127 lab=sm}
C {lab_pin.sym} 7980 800 0 1 {name=l128 lab=ok}
C {lab_pin.sym} 8020 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 8020 800 0 0 {name=l130 lab=vss}
T {minimum: s may fall only once ok} 8040 740 0 0 0.2 0.2 {}
T {LOGIC} 10400 -400 0 0 0.4 0.4 {}
T {ok = a or (ok and b), where a = not ab = wa, b = wb; A is on (gsw low) unless ok and b. good = ok and not s.} 10400 -370 0 0 0.2 0.2 {}
T {Gates minimum, pfets 0.84/0.25 and nfets 0.42/0.15, except MI2P; good and hold each drive about 6 fF of level-shifter gates.} 10400 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10400 0 0 0 {name=MI1P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 10380 0 0 1 {name=l132 lab=wa}
C {lab_pin.sym} 10420 30 0 0 {name=l133 lab=ab}
C {lab_pin.sym} 10420 0 0 0 {name=l134 lab=vdda}
T {ab = not wa: low when A runs and reads above its trip} 10440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10400 200 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 170 0 0 {name=l135 lab=ab}
C {lab_pin.sym} 10380 200 0 1 {name=l136 lab=wa}
C {lab_pin.sym} 10420 230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 10420 200 0 0 {name=l138 lab=vss}
T {ab = not wa} 10440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12800 0 0 0 {name=MG2A L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12820 -30 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 12780 0 0 1 {name=l156 lab=ok}
C {lab_pin.sym} 12820 30 0 0 {name=l157 lab=hb}
C {lab_pin.sym} 12820 0 0 0 {name=l158 lab=vdda}
T {hb = NAND(ok, wb): low when ok and B agree} 12840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 13600 0 0 0 {name=MG2B L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13620 -30 0 0 {name=l159 lab=vdda}
C {lab_pin.sym} 13580 0 0 1 {name=l160 lab=wb}
C {lab_pin.sym} 13620 30 0 0 {name=l161 lab=hb}
C {lab_pin.sym} 13620 0 0 0 {name=l162 lab=vdda}
T {hb = NAND(ok, wb)} 13640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12800 200 0 0 {name=MG2C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12820 170 0 0 {name=l163 lab=hb}
C {lab_pin.sym} 12780 200 0 1 {name=l164 lab=ok}
C {lab_pin.sym} 12820 230 0 0 {name=l165 lab=g2m}
C {lab_pin.sym} 12820 200 0 0 {name=l166 lab=vss}
T {hb = NAND(ok, wb)} 12840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12800 400 0 0 {name=MG2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12820 370 0 0 {name=l167 lab=g2m}
C {lab_pin.sym} 12780 400 0 1 {name=l168 lab=wb}
C {lab_pin.sym} 12820 430 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 12820 400 0 0 {name=l170 lab=vss}
T {hb = NAND(ok, wb)} 12840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14400 0 0 0 {name=MG3A L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14420 -30 0 0 {name=l171 lab=vdda}
C {lab_pin.sym} 14380 0 0 1 {name=l172 lab=ab}
C {lab_pin.sym} 14420 30 0 0 {name=l173 lab=ok}
C {lab_pin.sym} 14420 0 0 0 {name=l174 lab=vdda}
T {ok = NAND(ab, hb); both low only when not ok at power-up, so it starts low} 14440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 15200 0 0 0 {name=MG3B L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 15220 -30 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 15180 0 0 1 {name=l176 lab=hb}
C {lab_pin.sym} 15220 30 0 0 {name=l177 lab=ok}
C {lab_pin.sym} 15220 0 0 0 {name=l178 lab=vdda}
T {ok = NAND(ab, hb)} 15240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14400 200 0 0 {name=MG3C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14420 170 0 0 {name=l179 lab=ok}
C {lab_pin.sym} 14380 200 0 1 {name=l180 lab=ab}
C {lab_pin.sym} 14420 230 0 0 {name=l181 lab=g3m}
C {lab_pin.sym} 14420 200 0 0 {name=l182 lab=vss}
T {ok = NAND(ab, hb)} 14440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14400 400 0 0 {name=MG3D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 14420 370 0 0 {name=l183 lab=g3m}
C {lab_pin.sym} 14380 400 0 1 {name=l184 lab=hb}
C {lab_pin.sym} 14420 430 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 14420 400 0 0 {name=l186 lab=vss}
T {ok = NAND(ab, hb)} 14440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16000 0 0 0 {name=MI2P L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16020 -30 0 0 {name=l187 lab=vdda}
C {lab_pin.sym} 15980 0 0 1 {name=l188 lab=xb}
C {lab_pin.sym} 16020 30 0 0 {name=l189 lab=gsw}
C {lab_pin.sym} 16020 0 0 0 {name=l190 lab=vdda}
T {gsw rises on one of B's units: A is cut microseconds after ok and B agree, once ok has latched} 16040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16000 200 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16020 170 0 0 {name=l191 lab=gsw}
C {lab_pin.sym} 15980 200 0 1 {name=l192 lab=hb}
C {lab_pin.sym} 16020 230 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 16020 200 0 0 {name=l194 lab=vss}
T {gsw = not hb} 16040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16800 0 0 0 {name=MI3P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16820 -30 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 16780 0 0 1 {name=l196 lab=s}
C {lab_pin.sym} 16820 30 0 0 {name=l197 lab=good}
C {lab_pin.sym} 16820 0 0 0 {name=l198 lab=vdda}
T {good = not s: a level-shifter input, MNW and MI4} 16840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16800 200 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 16820 170 0 0 {name=l199 lab=good}
C {lab_pin.sym} 16780 200 0 1 {name=l200 lab=s}
C {lab_pin.sym} 16820 230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 16820 200 0 0 {name=l202 lab=vss}
T {good = not s} 16840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 17600 0 0 0 {name=MI4P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17620 -30 0 0 {name=l203 lab=vdda}
C {lab_pin.sym} 17580 0 0 1 {name=l204 lab=good}
C {lab_pin.sym} 17620 30 0 0 {name=l205 lab=hold}
C {lab_pin.sym} 17620 0 0 0 {name=l206 lab=vdda}
T {hold = not good: two level-shifter hold inputs} 17640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 17600 200 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 17620 170 0 0 {name=l207 lab=hold}
C {lab_pin.sym} 17580 200 0 1 {name=l208 lab=good}
C {lab_pin.sym} 17620 230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 17620 200 0 0 {name=l210 lab=vss}
T {hold = not good} 17640 140 0 0 0.2 0.2 {}
