v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=ibias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vssa dir=inout}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 40 -20 60 {}
L 4 0 -60 0 -40 {}
L 4 20 40 20 60 {}
T {+} -54 -30 0 0 0.2 0.2 {}
T {-} -54 10 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
