v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -400 160 0 0 {name=p_vinn lab=vinn}
C {ipin.sym} -400 200 0 0 {name=p_vrefp lab=vrefp}
C {ipin.sym} -400 240 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -400 280 0 0 {name=p_ginp lab=ginp}
C {iopin.sym} -400 320 0 0 {name=p_ginn lab=ginn}
C {iopin.sym} -400 360 0 0 {name=p_outp lab=outp}
C {iopin.sym} -400 400 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 440 0 0 {name=p_rst_cf lab=rst_cf}
C {ipin.sym} -400 480 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} -400 520 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} -400 560 0 0 {name=p_pd lab=pd}
T {CAPACITORS} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cinp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ginn}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {Cin, 1.000 pF at tt (2 fF/um2 area + 0.19 fF/um edge); bottom plate c1 on the driven node, top plate c0 on the gate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cfp model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=ginn}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=outp}
T {Cf, matches Cin for a gain of one; bottom plate c1 on the output, top plate c0 on the gate} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cinn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=ginp}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=bn}
T {Cin, 1.000 pF at tt (2 fF/um2 area + 0.19 fF/um edge); bottom plate c1 on the driven node, top plate c0 on the gate} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cfn model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l7 lab=ginp}
C {lab_pin.sym} 600 330 0 0 {name=l8 lab=outn}
T {Cf, matches Cin for a gain of one; bottom plate c1 on the output, top plate c0 on the gate} 640 240 0 0 0.2 0.2 {}
T {FEEDBACK RESET} 1200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mrstp_n L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1180 0 0 1 {name=l10 lab=g_rst}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=ginn}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {lvt, 0.88 kOhm with its pair at 0.9 V, ss 1.62 V -40 C; no native here since an output can fall to 0 V} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=Mrstp_p L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 180 0 0 {name=l13 lab=ginn}
C {lab_pin.sym} 1180 150 0 1 {name=l14 lab=g_rstb}
C {lab_pin.sym} 1220 120 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 150 0 0 {name=l16 lab=vdda}
T {lvt at its minimum L, same width as the nmos; the pair leaves -6.9 fC on each gate at tt, equal on both sides} 1240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mrstn_n L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1180 300 0 1 {name=l18 lab=g_rst}
C {lab_pin.sym} 1220 330 0 0 {name=l19 lab=ginp}
C {lab_pin.sym} 1220 300 0 0 {name=l20 lab=vss}
T {lvt, 0.88 kOhm with its pair at 0.9 V, ss 1.62 V -40 C; no native here since an output can fall to 0 V} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=Mrstn_p L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 480 0 0 {name=l21 lab=ginp}
C {lab_pin.sym} 1180 450 0 1 {name=l22 lab=g_rstb}
C {lab_pin.sym} 1220 420 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1220 450 0 0 {name=l24 lab=vdda}
T {lvt at its minimum L, same width as the nmos; the pair leaves -6.9 fC on each gate at tt, equal on both sides} 1240 390 0 0 0.2 0.2 {}
T {P-SIDE BOTTOM PLATE} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=Msigp_n L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l25 lab=vinp}
C {lab_pin.sym} -20 800 0 1 {name=l26 lab=g_sig}
C {lab_pin.sym} 20 830 0 0 {name=l27 lab=bp}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=vss}
T {lvt transmission gate, 0.88 kOhm worst (0.9 V, ss 1.62 V -40 C); vinp may sit anywhere while deselected} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 950 0 0 {name=Msigp_p L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 980 0 0 {name=l29 lab=bp}
C {lab_pin.sym} -20 950 0 1 {name=l30 lab=g_sigb}
C {lab_pin.sym} 20 920 0 0 {name=l31 lab=vinp}
C {lab_pin.sym} 20 950 0 0 {name=l32 lab=vdda}
T {lvt at its minimum L, pairs with the nmos for a flat resistance} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 800 0 0 {name=Mcmp L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 580 800 0 1 {name=l34 lab=g_cm}
C {lab_pin.sym} 620 830 0 0 {name=l35 lab=bp}
C {lab_pin.sym} 620 800 0 0 {name=l36 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 800 0 0 {name=Mnegp L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l37 lab=vrefn}
C {lab_pin.sym} 1180 800 0 1 {name=l38 lab=g_neg}
C {lab_pin.sym} 1220 830 0 0 {name=l39 lab=bp}
C {lab_pin.sym} 1220 800 0 0 {name=l40 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 800 0 0 {name=Mposp L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l41 lab=vrefp}
C {lab_pin.sym} 1780 800 0 1 {name=l42 lab=g_pos}
C {lab_pin.sym} 1820 830 0 0 {name=l43 lab=bp}
C {lab_pin.sym} 1820 800 0 0 {name=l44 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 1840 740 0 0 0.2 0.2 {}
T {N-SIDE BOTTOM PLATE} 0 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=Msign_n L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l45 lab=vinn}
C {lab_pin.sym} -20 1400 0 1 {name=l46 lab=g_sig}
C {lab_pin.sym} 20 1430 0 0 {name=l47 lab=bn}
C {lab_pin.sym} 20 1400 0 0 {name=l48 lab=vss}
T {lvt transmission gate, 0.88 kOhm worst (0.9 V, ss 1.62 V -40 C); vinn may sit anywhere while deselected} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=Msign_p L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1580 0 0 {name=l49 lab=bn}
C {lab_pin.sym} -20 1550 0 1 {name=l50 lab=g_sigb}
C {lab_pin.sym} 20 1520 0 0 {name=l51 lab=vinn}
C {lab_pin.sym} 20 1550 0 0 {name=l52 lab=vdda}
T {lvt at its minimum L, pairs with the nmos for a flat resistance} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1400 0 0 {name=Mcmn L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 580 1400 0 1 {name=l54 lab=g_cm}
C {lab_pin.sym} 620 1430 0 0 {name=l55 lab=bn}
C {lab_pin.sym} 620 1400 0 0 {name=l56 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1400 0 0 {name=Mnegn L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l57 lab=vrefp}
C {lab_pin.sym} 1180 1400 0 1 {name=l58 lab=g_neg}
C {lab_pin.sym} 1220 1430 0 0 {name=l59 lab=bn}
C {lab_pin.sym} 1220 1400 0 0 {name=l60 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 1400 0 0 {name=Mposn L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l61 lab=vrefn}
C {lab_pin.sym} 1780 1400 0 1 {name=l62 lab=g_pos}
C {lab_pin.sym} 1820 1430 0 0 {name=l63 lab=bn}
C {lab_pin.sym} 1820 1400 0 0 {name=l64 lab=vss}
T {native 6/0.5, 0.46 kOhm at 1.0 V ss 1.62 V -40 C; both ends stay at 0.7 V or more, pd included} 1840 1340 0 0 0.2 0.2 {}
T {SELECT DECODE} 0 1800 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 0 2000 0 0 {name=xsel1_b VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2000 0 1 {name=l65 lab=sel1}
C {lab_pin.sym} 40 2000 0 0 {name=l66 lab=sel1_b}
T {1x, logic load only} 40 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2100 0 0 {name=xsel0_b VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2100 0 1 {name=l67 lab=sel0}
C {lab_pin.sym} 40 2100 0 0 {name=l68 lab=sel0_b}
T {1x, logic load only} 40 2040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2200 0 0 {name=xpd_b VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2200 0 1 {name=l69 lab=pd}
C {lab_pin.sym} 40 2200 0 0 {name=l70 lab=pd_b}
T {1x, logic load only} 40 2140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 300 2000 0 0 {name=xdec_sig VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 1960 0 1 {name=l71 lab=sel1_b}
C {lab_pin.sym} 240 2000 0 1 {name=l72 lab=sel0_b}
C {lab_pin.sym} 240 2040 0 1 {name=l73 lab=pd_b}
C {lab_pin.sym} 360 2000 0 0 {name=l74 lab=req_sig_b}
T {1x, logic load only} 340 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 300 2200 0 0 {name=xdec_cm VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 220 2160 0 1 {name=l75 lab=sel1_b}
C {lab_pin.sym} 220 2200 0 1 {name=l76 lab=sel0}
C {lab_pin.sym} 220 2240 0 1 {name=l77 lab=pd}
C {lab_pin.sym} 380 2200 0 0 {name=l78 lab=req_cm_b}
T {1x; pd forces vcm} 340 2140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 300 2400 0 0 {name=xdec_neg VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 2360 0 1 {name=l79 lab=sel1}
C {lab_pin.sym} 240 2400 0 1 {name=l80 lab=sel0_b}
C {lab_pin.sym} 240 2440 0 1 {name=l81 lab=pd_b}
C {lab_pin.sym} 360 2400 0 0 {name=l82 lab=req_neg_b}
T {1x, logic load only} 340 2340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 300 2600 0 0 {name=xdec_pos VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 2560 0 1 {name=l83 lab=sel1}
C {lab_pin.sym} 240 2600 0 1 {name=l84 lab=sel0}
C {lab_pin.sym} 240 2640 0 1 {name=l85 lab=pd_b}
C {lab_pin.sym} 360 2600 0 0 {name=l86 lab=req_pos_b}
T {1x, logic load only} 340 2540 0 0 0.2 0.2 {}
T {BREAK BEFORE MAKE} 700 1800 0 0 0.4 0.4 {}
T {A switch turns on only once the gates of the other three read off at the end of their drive chains.} 700 1840 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 800 2000 0 0 {name=xbbm_sig VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1940 0 1 {name=l87 lab=req_sig_b}
C {lab_pin.sym} 740 1980 0 1 {name=l88 lab=on_cm}
C {lab_pin.sym} 740 2020 0 1 {name=l89 lab=on_neg}
C {lab_pin.sym} 740 2060 0 1 {name=l90 lab=on_pos}
C {lab_pin.sym} 860 2000 0 0 {name=l91 lab=en_sig}
T {1x, drives one buffer} 840 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 800 2200 0 0 {name=xbbm_cm VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 2140 0 1 {name=l92 lab=req_cm_b}
C {lab_pin.sym} 740 2180 0 1 {name=l93 lab=on_sig}
C {lab_pin.sym} 740 2220 0 1 {name=l94 lab=on_neg}
C {lab_pin.sym} 740 2260 0 1 {name=l95 lab=on_pos}
C {lab_pin.sym} 860 2200 0 0 {name=l96 lab=en_cm}
T {1x, drives one buffer} 840 2140 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 800 2400 0 0 {name=xbbm_neg VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 2340 0 1 {name=l97 lab=req_neg_b}
C {lab_pin.sym} 740 2380 0 1 {name=l98 lab=on_sig}
C {lab_pin.sym} 740 2420 0 1 {name=l99 lab=on_cm}
C {lab_pin.sym} 740 2460 0 1 {name=l100 lab=on_pos}
C {lab_pin.sym} 860 2400 0 0 {name=l101 lab=en_neg}
T {1x, drives one buffer} 840 2340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 800 2600 0 0 {name=xbbm_pos VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 2540 0 1 {name=l102 lab=req_pos_b}
C {lab_pin.sym} 740 2580 0 1 {name=l103 lab=on_sig}
C {lab_pin.sym} 740 2620 0 1 {name=l104 lab=on_cm}
C {lab_pin.sym} 740 2660 0 1 {name=l105 lab=on_neg}
C {lab_pin.sym} 860 2600 0 0 {name=l106 lab=en_pos}
T {1x, drives one buffer} 840 2540 0 0 0.2 0.2 {}
T {GATE DRIVERS} 1200 1800 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_2.sym} 1200 2000 0 0 {name=xdrv_sig VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2000 0 1 {name=l107 lab=en_sig}
C {lab_pin.sym} 1240 2000 0 0 {name=l108 lab=g_sig}
T {2x, two 24 um lvt gates} 1240 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1400 2000 0 0 {name=xdrv_sigb VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 2000 0 1 {name=l109 lab=g_sig}
C {lab_pin.sym} 1440 2000 0 0 {name=l110 lab=g_sigb}
T {4x, two 24/0.35 pmos gates} 1440 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 2000 0 0 {name=xfb_sig VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 2000 0 1 {name=l111 lab=g_sigb}
C {lab_pin.sym} 1640 2000 0 0 {name=l112 lab=on_sig}
T {reads the later pmos gate} 1640 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1200 2200 0 0 {name=xdrv_cm VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2200 0 1 {name=l113 lab=en_cm}
C {lab_pin.sym} 1240 2200 0 0 {name=l114 lab=g_cm}
T {2x, two native gates} 1240 2140 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1600 2200 0 0 {name=xfb_cm VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 2200 0 1 {name=l115 lab=g_cm}
C {lab_pin.sym} 1640 2200 0 0 {name=l116 lab=on_cm}
T {delay past the native threshold} 1640 2140 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1200 2400 0 0 {name=xdrv_neg VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2400 0 1 {name=l117 lab=en_neg}
C {lab_pin.sym} 1240 2400 0 0 {name=l118 lab=g_neg}
T {2x, two native gates} 1240 2340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1600 2400 0 0 {name=xfb_neg VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 2400 0 1 {name=l119 lab=g_neg}
C {lab_pin.sym} 1640 2400 0 0 {name=l120 lab=on_neg}
T {delay past the native threshold} 1640 2340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1200 2600 0 0 {name=xdrv_pos VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2600 0 1 {name=l121 lab=en_pos}
C {lab_pin.sym} 1240 2600 0 0 {name=l122 lab=g_pos}
T {2x, two native gates} 1240 2540 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1600 2600 0 0 {name=xfb_pos VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 2600 0 1 {name=l123 lab=g_pos}
C {lab_pin.sym} 1640 2600 0 0 {name=l124 lab=on_pos}
T {delay past the native threshold} 1640 2540 0 0 0.2 0.2 {}
T {RESET DRIVER} 2000 1800 0 0 0.4 0.4 {}
C {sky130_stdcells/or2_1.sym} 2000 2000 0 0 {name=xrst_req VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1980 0 1 {name=l125 lab=rst_cf}
C {lab_pin.sym} 1940 2020 0 1 {name=l126 lab=pd}
C {lab_pin.sym} 2060 2000 0 0 {name=l127 lab=rst_on}
T {1x, drives two inverters; pd forces the reset} 2040 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2300 2000 0 0 {name=xdrv_rst VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2260 2000 0 1 {name=l128 lab=rst_on}
C {lab_pin.sym} 2340 2000 0 0 {name=l129 lab=g_rst}
T {2x, two 24 um lvt gates} 2340 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2300 2200 0 0 {name=xdrv_rstb VGND=vss VNB=vss VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2260 2200 0 1 {name=l130 lab=rst_on}
C {lab_pin.sym} 2340 2200 0 0 {name=l131 lab=g_rstb}
T {2x, one stage against two, edges near aligned} 2340 2140 0 0 0.2 0.2 {}
