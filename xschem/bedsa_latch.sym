v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDD dir=inout}
T {VDDD} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 15 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
T {INP} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INM dir=in}
T {INM} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=STROBE dir=in}
T {STROBE} -75 35 0 0 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=Q dir=out}
T {Q} 75 35 0 1 0.15 0.15 {}
