v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {non-overlap generator} -40 -120 0 0 0.4 0.4 {}
T {precharge off: OR of pump and delayed dump} 60 0 0 0 0.2 0.2 {}
T {dump on: AND of pump and delayed precharge off} 60 700 0 0 0.2 0.2 {}
T {minimum logic gates} 60 420 0 0 0.2 0.2 {}
T {L=1 delay stages, P 3x for equal edges, about 0.35 ns each} 900 -80 0 0 0.2 0.2 {}
T {L=1 delay stages, same as the precharge side} 1200 620 0 0 0.2 0.2 {}
T {transmission gate matches the dump inverter delay} 900 1000 0 0 0.2 0.2 {}
T {switches and package capacitor} 1860 -120 0 0 0.4 0.4 {}
T {precharge: minimum size, X settles to vp well inside 20 ns at ss} 1960 -40 0 0 0.2 0.2 {}
T {dump: 2x minimum W so the dummy can be half size} 1960 260 0 0 0.2 0.2 {}
T {dummy: half the dump switch, D and S on out} 1960 560 0 0 0.2 0.2 {}
T {C_X: MIM, its wiring and the switch junctions give 20 fC at tt, drawn} 2240 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pump}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nor_mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=dump_d}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=nor_mid}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=pre_n}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=pump}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=pre_n}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l13 lab=dump_d}
C {lab_pin.sym} 320 370 0 1 {name=l14 lab=pre_n}
C {lab_pin.sym} 320 430 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 320 400 0 1 {name=l16 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=pre_n}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=pre_b}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=pre_n}
C {lab_pin.sym} 620 170 0 1 {name=l22 lab=pre_b}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=pre_b}
C {lab_pin.sym} 920 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=pre_dn}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=pre_b}
C {lab_pin.sym} 920 170 0 1 {name=l30 lab=pre_dn}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=pre_dn}
C {lab_pin.sym} 1220 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=pre_d}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=pre_dn}
C {lab_pin.sym} 1220 170 0 1 {name=l38 lab=pre_d}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l41 lab=pump}
C {lab_pin.sym} 20 670 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=dump_n}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l45 lab=pre_d}
C {lab_pin.sym} 320 670 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 320 730 0 1 {name=l47 lab=dump_n}
C {lab_pin.sym} 320 700 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=pump}
C {lab_pin.sym} 20 870 0 1 {name=l50 lab=dump_n}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=nand_mid}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l53 lab=pre_d}
C {lab_pin.sym} 20 1070 0 1 {name=l54 lab=nand_mid}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 20 1100 0 1 {name=l56 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l57 lab=dump_n}
C {lab_pin.sym} 620 670 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 620 730 0 1 {name=l59 lab=dump}
C {lab_pin.sym} 620 700 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l61 lab=dump_n}
C {lab_pin.sym} 620 870 0 1 {name=l62 lab=dump}
C {lab_pin.sym} 620 930 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 620 900 0 1 {name=l64 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 920 670 0 1 {name=l66 lab=dump_n}
C {lab_pin.sym} 920 730 0 1 {name=l67 lab=dump_b}
C {lab_pin.sym} 920 700 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 920 870 0 1 {name=l70 lab=dump_n}
C {lab_pin.sym} 920 930 0 1 {name=l71 lab=dump_b}
C {lab_pin.sym} 920 900 0 1 {name=l72 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=M19 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l73 lab=dump}
C {lab_pin.sym} 1220 670 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 1220 730 0 1 {name=l75 lab=dump_dn}
C {lab_pin.sym} 1220 700 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 1220 870 0 1 {name=l78 lab=dump_dn}
C {lab_pin.sym} 1220 930 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1220 900 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M21 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l81 lab=dump_dn}
C {lab_pin.sym} 1520 670 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 1520 730 0 1 {name=l83 lab=dump_d}
C {lab_pin.sym} 1520 700 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l85 lab=dump_dn}
C {lab_pin.sym} 1520 870 0 1 {name=l86 lab=dump_d}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=vssa}

C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l89 lab=pre_b}
C {lab_pin.sym} 1920 -30 0 1 {name=l90 lab=vp}
C {lab_pin.sym} 1920 30 0 1 {name=l91 lab=x}
C {lab_pin.sym} 1920 0 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 300 0 0 {name=l93 lab=dump}
C {lab_pin.sym} 1920 270 0 1 {name=l94 lab=x}
C {lab_pin.sym} 1920 330 0 1 {name=l95 lab=out}
C {lab_pin.sym} 1920 300 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 600 0 0 {name=l97 lab=dump_b}
C {lab_pin.sym} 1920 570 0 1 {name=l98 lab=out}
C {lab_pin.sym} 1920 630 0 1 {name=l99 lab=out}
C {lab_pin.sym} 1920 600 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 1 {name=l101 lab=x}
C {lab_pin.sym} 2200 330 0 1 {name=l102 lab=vssa}

C {ipin.sym} -300 -300 0 0 {name=p1 lab=pump}
C {iopin.sym} -300 -260 0 1 {name=p2 lab=vp}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=out}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=vdda}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=vssa}
