v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 100 80 100 {}
L 4 -80 -10 -80 100 {}
L 4 80 -10 80 100 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.25 0.25 {}
B 5 -102.5 7.5 -97.5 12.5 {name=A dir=inout}
L 7 -100 10 -80 10 {}
T {A} -75 4 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=B dir=inout}
L 7 80 10 100 10 {}
T {B} 60 4 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=G dir=in}
L 7 -100 50 -80 50 {}
T {G} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 7 -100 70 -80 70 {}
T {VSS} -75 64 0 0 0.2 0.2 {}
