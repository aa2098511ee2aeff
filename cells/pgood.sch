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
T {The natives' current follows their own threshold, so two pfet diodes at that density hold the trip near 1.52 V at every corner.} 0 -660 0 0 0.2 0.2 {}
T {A sets good and runs at 1.5 nA (ss, cold) to 1 uA (ff, hot); it is cut once B also reads good. B holds good on 20 nA (ff, hot).} 0 -640 0 0 0.2 0.2 {}
T {Mirror ratios are set by repeated units (mult), never by width: in weak inversion a wider pfet is not a scaled copy. Every pfet has L >= 0.25.} 0 -620 0 0 0.2 0.2 {}
T {A: SENSE STACK, POWERED WHILE NOT CONFIRMED} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSA L=0.25 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=gsw}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=va}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {A's supply switch, off once ok and B agree; at the 2 uA A draws fast and hot it drops under 1 mV} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MA1 L=0.25 W=150 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=va}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=xa}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=xa}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdda}
T {upper diode; hvt lifts the pair's V_SG to the 1.53 V trip, 150/0.25 keeps it flat from ss cold to ff hot} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MA2 L=0.25 W=150 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=xa}
C {lab_pin.sym} -20 400 0 1 {name=l10 lab=za}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=za}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdda}
T {lower diode, body on vdda; short L and no more width keep the charge that a ramp couples onto za small against 1.5 nA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=MZT L=0.9 W=0.42 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=za}
C {lab_pin.sym} -20 600 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=zm}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {stack sink: 12 native pairs at zero gate drive, 1.5 nA ss cold to 1 uA ff hot; pairs cut the drain-voltage effect} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=MZB L=0.9 W=0.42 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=zm}
C {lab_pin.sym} -20 800 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
T {lower half of each pair} 40 740 0 0 0.2 0.2 {}
T {A: REFERENCE AND COMPARISON} 1200 -400 0 0 0.4 0.4 {}
T {wa is pulled up by twelve mirror units of one native pair's current and down by a native pair on za: it falls once za rises} 1200 -370 0 0 0.2 0.2 {}
T {about nUt ln 12 above zero, that is once the stack carries the sink's current. Once it has, ten units drop out and za may fall back.} 1200 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=va}
C {lab_pin.sym} 1180 200 0 1 {name=l22 lab=ra}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=ra}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=vdda}
T {mirror unit, diode on the reference pair} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 600 0 0 {name=MRT L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l25 lab=ra}
C {lab_pin.sym} 1180 600 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=l27 lab=rm}
C {lab_pin.sym} 1220 600 0 0 {name=l28 lab=vss}
T {reference pair, the same native pair as MDT/MDB} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 800 0 0 {name=MRB L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l29 lab=rm}
C {lab_pin.sym} 1180 800 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l32 lab=vss}
T {lower half of the pair} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPW L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l33 lab=va}
C {lab_pin.sym} 1980 200 0 1 {name=l34 lab=ra}
C {lab_pin.sym} 2020 230 0 0 {name=l35 lab=wa}
C {lab_pin.sym} 2020 200 0 0 {name=l36 lab=vdda}
T {two units, the pull-up left once A reads above its trip: A's own falling trip lies about nUt ln 6 lower} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPH L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l37 lab=va}
C {lab_pin.sym} 2780 0 0 1 {name=l38 lab=a}
C {lab_pin.sym} 2820 30 0 0 {name=l39 lab=vw}
C {lab_pin.sym} 2820 0 0 0 {name=l40 lab=vdda}
T {hysteresis switch on A's own output, so that A starts with all twelve units whenever it is switched on; minimum} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPX L=1 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l41 lab=vw}
C {lab_pin.sym} 2780 200 0 1 {name=l42 lab=ra}
C {lab_pin.sym} 2820 230 0 0 {name=l43 lab=wa}
C {lab_pin.sym} 2820 200 0 0 {name=l44 lab=vdda}
T {ten more units while A reads below its trip: twelve against the pair on za set the rising trip} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 600 0 0 {name=MDT L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l45 lab=wa}
C {lab_pin.sym} 1980 600 0 1 {name=l46 lab=za}
C {lab_pin.sym} 2020 630 0 0 {name=l47 lab=dm}
C {lab_pin.sym} 2020 600 0 0 {name=l48 lab=vss}
T {comparison pair, matches the reference pair; a native pair because it has no threshold to add to the trip} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 800 0 0 {name=MDB L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l49 lab=dm}
C {lab_pin.sym} 1980 800 0 1 {name=l50 lab=za}
C {lab_pin.sym} 2020 830 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l52 lab=vss}
T {lower half of the pair} 2040 740 0 0 0.2 0.2 {}
T {A: ALIVE} 3600 -400 0 0 0.4 0.4 {}
T {Below about 0.8 V the mirror is off and the natives hold wa low, which would read as a trip. ca is high while the reference} 3600 -370 0 0 0.2 0.2 {}
T {runs and falls with it; cd is its copy behind about 50 fF, so that it rises after wa at power-up and when A is switched on.} 3600 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MPA L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l53 lab=va}
C {lab_pin.sym} 3580 200 0 1 {name=l54 lab=ra}
C {lab_pin.sym} 3620 230 0 0 {name=l55 lab=ca}
C {lab_pin.sym} 3620 200 0 0 {name=l56 lab=vdda}
T {four units against one pair: high with margin once the reference runs} 3640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 600 0 0 {name=MCT L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l57 lab=ca}
C {lab_pin.sym} 3580 600 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3620 630 0 0 {name=l59 lab=cm}
C {lab_pin.sym} 3620 600 0 0 {name=l60 lab=vss}
T {holds ca low while the mirror is off; no capacitor, so that ca falls as soon as the reference stops} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 800 0 0 {name=MCB L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l61 lab=cm}
C {lab_pin.sym} 3580 800 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3620 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l64 lab=vss}
T {lower half of the pair} 3640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 200 0 0 {name=MPD L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l219 lab=va}
C {lab_pin.sym} 4380 200 0 1 {name=l220 lab=ra}
C {lab_pin.sym} 4420 230 0 0 {name=l221 lab=cd}
C {lab_pin.sym} 4420 200 0 0 {name=l222 lab=vdda}
T {a copy of MPA for the delayed alive signal cd} 4440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 600 0 0 {name=MET L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l223 lab=cd}
C {lab_pin.sym} 4380 600 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 4420 630 0 0 {name=l225 lab=em}
C {lab_pin.sym} 4420 600 0 0 {name=l226 lab=vss}
T {a copy of MCT} 4440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 800 0 0 {name=MEB L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4420 770 0 0 {name=l227 lab=em}
C {lab_pin.sym} 4380 800 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 4420 830 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 4420 800 0 0 {name=l230 lab=vss}
T {a copy of MCB} 4440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 600 0 0 {name=CCA model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 570 0 1 {name=l65 lab=cd}
C {lab_pin.sym} 5000 630 0 1 {name=l66 lab=vss}
T {about 75 fF: cd rises after wa at every corner (3 x 3 lets it win fast and hot), yet by 1.1 V slow and cold} 5040 610 0 0 0.2 0.2 {}
T {B: SENSE STACK, ALWAYS ON} 5400 -400 0 0 0.4 0.4 {}
T {The same pair of diodes on one native; wb rises once the stack carries more than the native pair on wb. Its trip lies} 5400 -370 0 0 0.2 0.2 {}
T {about 150 mV below A's, and it draws 13 nA plus 7 nA fast and hot. Slow and cold it answers in milliseconds, so A stays on there.} 5400 -350 0 0 0.2 0.2 {}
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
T {vddd drives gates only. u follows vddd less a thick V_GS; s falls once u turns MN1 on against MST/MSB, about 1.2 V of vddd.} 7200 -370 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 8020 -30 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 7980 0 0 1 {name=l100 lab=vddd}
C {lab_pin.sym} 8020 30 0 0 {name=l101 lab=s}
C {lab_pin.sym} 8020 0 0 0 {name=l102 lab=vdda}
T {vddd well below vdda: s up at once; long, so near the vddd trip it adds under 10 nA fast and hot} 8040 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8000 400 0 0 {name=MN1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8020 370 0 0 {name=l115 lab=s}
C {lab_pin.sym} 7980 400 0 1 {name=l116 lab=u}
C {lab_pin.sym} 8020 430 0 0 {name=l117 lab=sm}
C {lab_pin.sym} 8020 400 0 0 {name=l118 lab=vss}
T {thick and long: with MVF it puts the vddd trip near 1.2 V} 8040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8800 400 0 0 {name=MN2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8820 370 0 0 {name=l119 lab=s}
C {lab_pin.sym} 8780 400 0 1 {name=l120 lab=u}
C {lab_pin.sym} 8820 430 0 0 {name=l121 lab=sh}
C {lab_pin.sym} 8820 400 0 0 {name=l122 lab=vss}
T {matches MN1; doubles the pull-down while good} 8840 340 0 0 0.2 0.2 {}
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
T {ok = a or (ok and b), where a = ca and cd and not wa, b = wb; A is on (gsw low) unless ok and b. good = ok and not s.} 10400 -370 0 0 0.2 0.2 {}
T {Gates minimum, pfets 0.84/0.25 and nfets 0.42/0.15, except MI2P; good and hold each drive about 6 fF of level-shifter gates.} 10400 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10400 0 0 0 {name=MI1P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 10380 0 0 1 {name=l132 lab=wa}
C {lab_pin.sym} 10420 30 0 0 {name=l133 lab=wab}
C {lab_pin.sym} 10420 0 0 0 {name=l134 lab=vdda}
T {wab = not wa} 10440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10400 200 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 170 0 0 {name=l135 lab=wab}
C {lab_pin.sym} 10380 200 0 1 {name=l136 lab=wa}
C {lab_pin.sym} 10420 230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 10420 200 0 0 {name=l138 lab=vss}
T {wab = not wa} 10440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11200 0 0 0 {name=MG1A L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 -30 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 11180 0 0 1 {name=l140 lab=ca}
C {lab_pin.sym} 11220 30 0 0 {name=l141 lab=ab}
C {lab_pin.sym} 11220 0 0 0 {name=l142 lab=vdda}
T {ab = NAND(ca, cd, wab): low when A runs and reads above its trip} 11240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12000 0 0 0 {name=MG1B L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12020 -30 0 0 {name=l143 lab=vdda}
C {lab_pin.sym} 11980 0 0 1 {name=l144 lab=wab}
C {lab_pin.sym} 12020 30 0 0 {name=l145 lab=ab}
C {lab_pin.sym} 12020 0 0 0 {name=l146 lab=vdda}
T {ab = NAND(ca, cd, wab)} 12040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 200 0 0 {name=MG1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 170 0 0 {name=l147 lab=ab}
C {lab_pin.sym} 11180 200 0 1 {name=l148 lab=ca}
C {lab_pin.sym} 11220 230 0 0 {name=l149 lab=g1m}
C {lab_pin.sym} 11220 200 0 0 {name=l150 lab=vss}
T {ab = NAND(ca, cd, wab)} 11240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 400 0 0 {name=MG1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 370 0 0 {name=l151 lab=g1m}
C {lab_pin.sym} 11180 400 0 1 {name=l152 lab=wab}
C {lab_pin.sym} 11220 430 0 0 {name=l153 lab=g1n}
C {lab_pin.sym} 11220 400 0 0 {name=l154 lab=vss}
T {ab = NAND(ca, cd, wab)} 11240 340 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 18400 0 0 0 {name=MI5P L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 18420 -30 0 0 {name=l211 lab=vdda}
C {lab_pin.sym} 18380 0 0 1 {name=l212 lab=ab}
C {lab_pin.sym} 18420 30 0 0 {name=l213 lab=a}
C {lab_pin.sym} 18420 0 0 0 {name=l214 lab=vdda}
T {a = not ab, A's own reading, for its hysteresis switch MPH} 18440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 18400 200 0 0 {name=MI5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 18420 170 0 0 {name=l215 lab=a}
C {lab_pin.sym} 18380 200 0 1 {name=l216 lab=ab}
C {lab_pin.sym} 18420 230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 18420 200 0 0 {name=l218 lab=vss}
T {a = not ab} 18440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12000 -200 0 0 {name=MG1E L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12020 -230 0 0 {name=l231 lab=vdda}
C {lab_pin.sym} 11980 -200 0 1 {name=l232 lab=cd}
C {lab_pin.sym} 12020 -170 0 0 {name=l233 lab=ab}
C {lab_pin.sym} 12020 -200 0 0 {name=l234 lab=vdda}
T {ab = NAND(ca, cd, wab)} 12040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 600 0 0 {name=MG1F L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11220 570 0 0 {name=l235 lab=g1n}
C {lab_pin.sym} 11180 600 0 1 {name=l236 lab=cd}
C {lab_pin.sym} 11220 630 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 11220 600 0 0 {name=l238 lab=vss}
T {ab = NAND(ca, cd, wab)} 11240 540 0 0 0.2 0.2 {}
