v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test-charge injector} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=test}
T {as C_X, 0.15% matching; a 0.5 V step gives 10 fC} 40 -10 0 0 0.2 0.2 {}
T {top plate on the CSA input, the bottom plate's substrate load on the driven line} 40 20 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=test}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=in}
