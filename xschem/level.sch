v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level detector, out high while the CSA output (in) is over the threshold line (top)} -300 -700 0 0 0.4 0.4 {}
T {top is a global line at 1.025 V, fed as vth is through 10 kOhm and 1 pF. It draws no current in the pixel.} -300 -650 0 0 0.2 0.2 {}
T {A divider from vp and vth would need about 10 MOhm of poly to stay in the budget and would load vth.} -300 -620 0 0 0.2 0.2 {}
T {There is no bottom threshold, because a package is dumped only after the output passes vth. The lowest} -300 -590 0 0 0.2 0.2 {}
T {level is then vth less one package (about 0.51 V), and a second comparator would take the block to 1.5 uA.} -300 -560 0 0 0.2 0.2 {}
T {tail} -40 -120 0 0 0.4 0.4 {}
T {two bias units in series for 0.45 uA, which sets the 20 ns to 30 ns delay when drawn} -60 200 0 0 0.2 0.2 {}
T {input pair} 240 -120 0 0 0.4 0.4 {}
T {NMOS, as both inputs sit near 1.03 V, 0.6 V under the 1.62 V supply} 200 200 0 0 0.2 0.2 {}
T {2 um2 each, 4.6 mV of offset (sigma) for 0.13 ns more on the CSA loop's 5.25 ns} 200 230 0 0 0.2 0.2 {}
T {drawn as two 1 um fingers each, A B B A, so first is one middle drain} 200 260 0 0 0.2 0.2 {}
T {mirror load} 240 -420 0 0 0.4 0.4 {}
T {long and narrow, so it runs in strong inversion and adds a quarter of its own offset} 200 -460 0 0 0.2 0.2 {}
T {LVT keeps the pair's drains 0.3 V clear of its tail at ss and 1.62 V} 200 -490 0 0 0.2 0.2 {}
T {second stage} 760 -420 0 0 0.4 0.4 {}
T {small, so the first node carries about 5 fF} 760 -460 0 0 0.2 0.2 {}
T {three bias units in series for 0.3 uA, the only other current} 760 200 0 0 0.2 0.2 {}
T {output inverter} 1060 -420 0 0 0.4 0.4 {}
T {minimum size, drives one logic pin} 1060 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail_stack}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=tail_stack}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=mirror}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=top}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=first}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vssa}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 320 -330 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 520 -330 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=first}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=vdda}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=first}
C {lab_pin.sym} 820 -330 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 820 -270 0 1 {name=l27 lab=second}
C {lab_pin.sym} 820 -300 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=second}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=sink_upper}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 820 90 0 1 {name=l34 lab=sink_upper}
C {lab_pin.sym} 820 150 0 1 {name=l35 lab=sink_lower}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M10 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 820 210 0 1 {name=l38 lab=sink_lower}
C {lab_pin.sym} 820 270 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 820 240 0 1 {name=l40 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l41 lab=second}
C {lab_pin.sym} 1120 -330 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1120 -270 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l45 lab=second}
C {lab_pin.sym} 1120 -30 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=vssa}

C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=top}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=iref}
C {opin.sym} -300 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=vdda}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=vssa}
