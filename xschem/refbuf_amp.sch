v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirrors} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP0 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {2 uA diode, lvt leaves the bias sink headroom} -100 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdda}
T {1/4 of MP0, 0.5 uA} 140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN0 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 220 170 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vssa}
T {0.5 uA unit, L=2 for rds} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 420 170 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vssa}
T {2 uA tail, 0.1 V vdsat inside the 0.45 V at ss} 340 250 0 0 0.2 0.2 {}
T {input pair} 360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=d2}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vssa}
T {64 um2 each, weak inversion, 2 mV offset budget} 340 50 0 0 0.2 0.2 {}
T {mirror load} 360 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 420 -430 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 620 -430 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=vdda}
T {L=8 keeps the load's gm and offset share low} 340 -470 0 0 0.2 0.2 {}
T {output stage} 760 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M6 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 820 -430 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=out}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=vdda}
T {wide for gm, it refills each package} 740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2 L=2 W=1 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 820 170 0 1 {name=l38 lab=out}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vssa}
T {7.5 uA sink, most of the budget} 740 250 0 0 0.2 0.2 {}
T {compensation} 960 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -200 0 0 {name=RZ L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 1000 -170 0 1 {name=l42 lab=nz}
C {lab_pin.sym} 980 -200 0 0 {name=l43 lab=vssa}
T {16 kOhm moves the zero into the left half plane} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l44 lab=nz}
C {lab_pin.sym} 1000 30 0 1 {name=l45 lab=out}
T {2 pF Miller, bottom plate on the low-impedance output} 1040 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vssa}
