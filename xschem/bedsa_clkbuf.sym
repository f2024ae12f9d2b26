v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 -80 0.0 -60 0.0 {}
T {IN} -55 -6.0 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0.0 80 0.0 {}
T {OUT} 55 -6.0 0 1 0.15 0.15 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDDD dir=inout}
L 4 -20 -40.0 -20 -20.0 {}
T {VDDD} -16 -36.0 0 0 0.15 0.15 {}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
L 4 20 40.0 20 20.0 {}
T {VSS} 24 24.0 0 0 0.15 0.15 {}
P 4 5 -60 -20.0 60 -20.0 60 20.0 -60 20.0 -60 -20.0 {}
T {bedsa_clkbuf} -50 -6 0 0 0.2 0.2 {}
T {@name} -60 24.0 0 0 0.15 0.15 {}
