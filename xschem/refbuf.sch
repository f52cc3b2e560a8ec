v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unity-gain buffer} -60 -120 0 0 0.3 0.3 {}
C {refbuf_amp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=in}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=out}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 0 -60 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vssa}
T {output decoupling} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=vssa}
T {0.8 pF, least vp error over pump rate} 240 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {opin.sym} -200 -60 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vdda}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vssa}
