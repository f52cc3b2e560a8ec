v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {2 uA diode, unit of every mirror} -40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=bias_filtered}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdda}
T {2 uA into the sink replica} 160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=bias_filtered}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=vbnc}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdda}
T {about 1.2 uA, cascode bias only} 360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M4 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 620 -430 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=vbpc}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdda}
T {weak diode, top sources get about 0.4 V} 560 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=2 W=2.37 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 220 170 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=degeneration_bias}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=vssa}
T {sink replica at 2 uA, W/13.5} 160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 0 0 {name=R1 L=130 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l21 lab=degeneration_bias}
C {lab_pin.sym} 200 430 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 180 400 0 0 {name=l23 lab=vssa}
T {13.5 x R2, sets the sink ratio} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=vbnc}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 420 230 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 420 200 0 1 {name=l27 lab=vssa}
T {weak diode, sinks just saturated at ss and 70 C} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=vbpc}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l31 lab=vssa}
T {copy of M6, feeds M4} 560 260 0 0 0.2 0.2 {}
T {input pair and tail} 760 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M8 L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l32 lab=bias_filtered}
C {lab_pin.sym} 820 -430 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 820 -370 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 820 -400 0 1 {name=l35 lab=vdda}
T {20 units, 40 uA tail} 760 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M9 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 820 -170 0 1 {name=l38 lab=fold_out}
C {lab_pin.sym} 820 -200 0 1 {name=l39 lab=tail}
T {weak inversion, 10 um2 keeps the input capacitance low} 740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M10 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l40 lab=inp}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1020 -170 0 1 {name=l42 lab=fold_mirror}
C {lab_pin.sym} 1020 -200 0 1 {name=l43 lab=tail}
T {matched to M9} 960 -250 0 0 0.2 0.2 {}
T {mirror side} 1160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M11 L=1.5 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l44 lab=mirror}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1220 -370 0 1 {name=l46 lab=top_mirror}
C {lab_pin.sym} 1220 -400 0 1 {name=l47 lab=vdda}
T {small for a fast mirror, L=1.5 for low gm and the top of the range} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M12 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l48 lab=vbpc}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=top_mirror}
C {lab_pin.sym} 1220 -170 0 1 {name=l50 lab=mirror}
C {lab_pin.sym} 1220 -200 0 1 {name=l51 lab=vdda}
T {wide, small vdsat} 1160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=1.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=vbnc}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 1220 30 0 1 {name=l54 lab=fold_mirror}
C {lab_pin.sym} 1220 0 0 1 {name=l55 lab=vssa}
T {L=1.5 for gain, small Cgs on the fold} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M14 L=2 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=fold_mirror}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=degeneration_mirror}
C {lab_pin.sym} 1220 200 0 1 {name=l59 lab=vssa}
T {27 uA sink, 7 uA above the pair for fast recovery} 1160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 400 0 0 {name=R2 L=9.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l60 lab=degeneration_mirror}
C {lab_pin.sym} 1200 430 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=vssa}
T {5 kOhm, 0.15 V drop} 1230 390 0 0 0.2 0.2 {}
T {output side} 1360 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M15 L=1.5 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 1420 -430 0 1 {name=l64 lab=vdda}
C {lab_pin.sym} 1420 -370 0 1 {name=l65 lab=top_out}
C {lab_pin.sym} 1420 -400 0 1 {name=l66 lab=vdda}
T {matched to M11} 1360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M16 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 1420 -230 0 1 {name=l68 lab=top_out}
C {lab_pin.sym} 1420 -170 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1420 -200 0 1 {name=l70 lab=vdda}
T {as M12} 1360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M17 L=1.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l71 lab=vbnc}
C {lab_pin.sym} 1420 -30 0 1 {name=l72 lab=out}
C {lab_pin.sym} 1420 30 0 1 {name=l73 lab=fold_out}
C {lab_pin.sym} 1420 0 0 1 {name=l74 lab=vssa}
T {as M13} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M18 L=2 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1420 170 0 1 {name=l76 lab=fold_out}
C {lab_pin.sym} 1420 230 0 1 {name=l77 lab=degeneration_out}
C {lab_pin.sym} 1420 200 0 1 {name=l78 lab=vssa}
T {matched to M14} 1360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 400 0 0 {name=R3 L=9.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l79 lab=degeneration_out}
C {lab_pin.sym} 1400 430 0 1 {name=l80 lab=vssa}
C {lab_pin.sym} 1380 400 0 0 {name=l81 lab=vssa}
T {matched to R2} 1430 390 0 0 0.2 0.2 {}
T {bias line filter and cascode decoupling} -20 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M19 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l82 lab=vssa}
C {lab_pin.sym} 20 690 0 1 {name=l83 lab=bias_filtered}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=ibias}
C {lab_pin.sym} 20 720 0 1 {name=l85 lab=vdda}
T {0.94 MOhm (ff, 70 C) to 2.1 GOhm (ss, -20 C) at zero drop} -40 780 0 0 0.2 0.2 {}
T {nearly off at ss and -20 C: sets the power-up wait} -40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=M20 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l86 lab=bias_filtered}
C {lab_pin.sym} 220 690 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 220 750 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 220 720 0 1 {name=l89 lab=vdda}
T {about 0.8 pF, corner well below 200 kHz} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M21 L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l90 lab=vbnc}
C {lab_pin.sym} 420 690 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 420 750 0 1 {name=l92 lab=vssa}
C {lab_pin.sym} 420 720 0 1 {name=l93 lab=vssa}
T {about 0.3 pF, quiets the M6 diode} 360 780 0 0 0.2 0.2 {}
T {The sinks are degenerated because the kit's NMOS thermal noise is about 2.2 times 4kT gm.
Without R2 and R3 the sinks alone give more noise than the input pair.} 760 500 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vssa}
