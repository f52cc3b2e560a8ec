v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier} -60 -140 0 0 0.3 0.3 {}
C {csa_ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=in}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 0 -60 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vssa}
T {feedback and load} 240 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l7 lab=in}
C {lab_pin.sym} 300 -170 0 1 {name=l8 lab=out}
T {C_f 100 fF, 10 mV a fC; top plate on the input} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=vssa}
T {135 fF load, sets the noise bandwidth and the phase margin} 340 -50 0 0 0.2 0.2 {}
T {reset} 240 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 320 270 0 1 {name=l12 lab=out}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=in}
C {lab_pin.sym} 320 300 0 1 {name=l14 lab=vssa}
T {short and wide, keeps the input pole above the reset loop} 260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l15 lab=rst_b}
C {lab_pin.sym} 520 270 0 1 {name=l16 lab=in}
C {lab_pin.sym} 520 330 0 1 {name=l17 lab=in}
C {lab_pin.sym} 520 300 0 1 {name=l18 lab=vssa}
T {dummy, half of M1, takes back its channel charge} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 720 210 0 1 {name=l20 lab=vdda}
C {lab_pin.sym} 720 270 0 1 {name=l21 lab=rst_b}
C {lab_pin.sym} 720 240 0 1 {name=l22 lab=vdda}
T {minimum inverter} 660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 360 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 720 330 0 1 {name=l24 lab=rst_b}
C {lab_pin.sym} 720 390 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 720 360 0 1 {name=l26 lab=vssa}
T {reset load} 240 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 620 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 320 590 0 1 {name=l28 lab=out}
C {lab_pin.sym} 320 650 0 1 {name=l29 lab=reset_load}
C {lab_pin.sym} 320 620 0 1 {name=l30 lab=vssa}
T {connects the reset load only in reset} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=M6 L=2.25 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 620 0 0 {name=l31 lab=reset_load}
C {lab_pin.sym} 520 590 0 1 {name=l32 lab=vssa}
C {lab_pin.sym} 520 650 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 520 620 0 1 {name=l34 lab=vssa}
T {0.60 pF to 0.63 pF in accumulation at 0.6 V, 60 degrees in the reset loop.
On vssa like the output load. Short fingers between well taps keep the well resistance low.} 460 680 0 0 0.2 0.2 {}
T {reference decoupling} 240 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=M7 L=3.3 W=224 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 320 850 0 1 {name=l36 lab=vssa}
C {lab_pin.sym} 320 910 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 320 880 0 1 {name=l38 lab=vssa}
T {5.5 pF to 5.7 pF in accumulation at 0.6 V, so vref rolls off below 3 MHz behind its 10 kOhm.
Well and diffusions on vssa, the rail the amplifier holds the input against. On vdda it
passed supply ripple to the output almost four times over. The kit varactor does not pass
Magic's licon.16 check, which takes its gate for an uncontacted tap.} 260 940 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vref}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=rst}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vssa}
