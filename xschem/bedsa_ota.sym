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
L 4 -80 210 80 210 {}
L 4 -80 -10 -80 210 {}
L 4 80 -10 80 210 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.25 0.25 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 7 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 7 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VIP dir=in}
L 7 -100 50 -80 50 {}
T {VIP} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VIM dir=in}
L 7 -100 70 -80 70 {}
T {VIM} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VOP dir=out}
L 7 -100 90 -80 90 {}
T {VOP} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VOM dir=out}
L 7 -100 110 -80 110 {}
T {VOM} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=P1 dir=in}
L 7 -100 130 -80 130 {}
T {P1} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=P1H dir=in}
L 7 -100 150 -80 150 {}
T {P1H} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=VBN dir=in}
L 7 -100 170 -80 170 {}
T {VBN} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=VBP dir=in}
L 7 -100 190 -80 190 {}
T {VBP} -75 184 0 0 0.2 0.2 {}
