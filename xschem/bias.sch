v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode and mirror outputs} -40 -120 0 0 0.4 0.4 {}
T {five units for 5 uA, L=4 for matching and rds} -60 60 0 0 0.2 0.2 {}
T {two units each for 2 uA} 240 60 0 0 0.2 0.2 {}
T {no cascode: about 4 %/V at L=4, within 3% at every corner} 240 90 0 0 0.2 0.2 {}
T {vdda is not used inside} -280 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=ib_csa}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=ib_cmp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=ib_buf}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vssa}

C {iopin.sym} -300 -300 0 1 {name=p1 lab=iref}
C {iopin.sym} -300 -260 0 1 {name=p2 lab=ib_csa}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=ib_cmp}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=ib_buf}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=vdda}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=vssa}
