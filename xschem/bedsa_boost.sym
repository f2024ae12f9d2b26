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
L 4 -80 140 80 140 {}
L 4 -80 -10 -80 140 {}
L 4 80 -10 80 140 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.25 0.25 {}
T {line load 20 to 60 fF} -70 145 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IN dir=in}
L 7 -100 10 -80 10 {}
T {IN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INB dir=in}
L 7 -100 30 -80 30 {}
T {INB} -75 24 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 7 80 10 100 10 {}
T {OUT} 45 4 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VCM dir=inout}
L 7 -100 70 -80 70 {}
T {VCM} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VDD dir=inout}
L 7 -100 90 -80 90 {}
T {VDD} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VSS dir=inout}
L 7 -100 110 -80 110 {}
T {VSS} -75 104 0 0 0.2 0.2 {}
