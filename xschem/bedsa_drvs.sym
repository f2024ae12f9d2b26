v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=in}
L 4 -80 -10.0 -60 -10.0 {}
T {IN} -55 -16.0 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
L 4 60 -10.0 80 -10.0 {}
T {OUT} 55 -16.0 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTB dir=out}
L 4 60 10.0 80 10.0 {}
T {OUTB} 55 4.0 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDDD dir=inout}
L 4 -20 -50.0 -20 -30.0 {}
T {VDDD} -16 -46.0 0 0 0.15 0.15 {}
B 5 17.5 47.5 22.5 52.5 {name=VSS dir=inout}
L 4 20 50.0 20 30.0 {}
T {VSS} 24 34.0 0 0 0.15 0.15 {}
P 4 5 -60 -30.0 60 -30.0 60 30.0 -60 30.0 -60 -30.0 {}
T {bedsa_drvs} -50 -6 0 0 0.2 0.2 {}
T {@name} -60 34.0 0 0 0.15 0.15 {}
