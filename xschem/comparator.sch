v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} -40 -120 0 0 0.4 0.4 {}
T {ibias diode, 2 uA from the bias block, LVT so vdda - 0.9 V leaves the bias NMOS saturated} -160 60 0 0 0.2 0.2 {}
T {tail 8 uA, four diode copies, LVT for tail headroom at 1.62 V} 340 -60 0 0 0.2 0.2 {}
T {input pair} 160 200 0 0 0.4 0.4 {}
T {LVT for headroom at 1.62 V, 8 um2 each for 6 mV of trip offset without trim} 100 380 0 0 0.2 0.2 {}
T {wells on the tail node to avoid body effect} 100 410 0 0 0.2 0.2 {}
T {mirror load, L=1 for matching, W=2 keeps the first node fast} 160 700 0 0 0.2 0.2 {}
T {second stage} 760 -120 0 0 0.4 0.4 {}
T {6 uA source, three diode copies, 1.5 ns faster at ss} 840 -60 0 0 0.2 0.2 {}
T {same as the load device, first node sits 1 mV higher at 6 uA} 840 660 0 0 0.2 0.2 {}
T {output inverters} 1060 -120 0 0 0.4 0.4 {}
T {minimum size, the second drives 15 fF} 1100 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 220 270 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=first}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=M4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 520 270 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 520 300 0 1 {name=l16 lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 220 570 0 1 {name=l18 lab=first}
C {lab_pin.sym} 220 630 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 520 570 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} 520 630 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 520 600 0 1 {name=l24 lab=vssa}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M7 L=2 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=second}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l29 lab=first}
C {lab_pin.sym} 820 570 0 1 {name=l30 lab=second}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l33 lab=second}
C {lab_pin.sym} 1120 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1120 30 0 1 {name=l35 lab=inverted}
C {lab_pin.sym} 1120 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l37 lab=second}
C {lab_pin.sym} 1120 270 0 1 {name=l38 lab=inverted}
C {lab_pin.sym} 1120 330 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1120 300 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l41 lab=inverted}
C {lab_pin.sym} 1420 -30 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l45 lab=inverted}
C {lab_pin.sym} 1420 270 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=vssa}

C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=ibias}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=vdda}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=vssa}
