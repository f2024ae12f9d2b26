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
L 4 -80 360 80 360 {}
L 4 -80 -10 -80 360 {}
L 4 80 -10 80 360 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.25 0.25 {}
B 5 -102.5 7.5 -97.5 12.5 {name=XP dir=inout}
L 7 -100 10 -80 10 {}
T {XP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=XM dir=inout}
L 7 -100 30 -80 30 {}
T {XM} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=OP dir=inout}
L 7 -100 50 -80 50 {}
T {OP} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=OM dir=inout}
L 7 -100 70 -80 70 {}
T {OM} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=T2P dir=inout}
L 7 -100 90 -80 90 {}
T {T2P} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=T2M dir=inout}
L 7 -100 110 -80 110 {}
T {T2M} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=T4P dir=inout}
L 7 -100 130 -80 130 {}
T {T4P} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=T4M dir=inout}
L 7 -100 150 -80 150 {}
T {T4M} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=B1AP dir=inout}
L 7 -100 170 -80 170 {}
T {B1AP} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=B1AM dir=inout}
L 7 -100 190 -80 190 {}
T {B1AM} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=B1BP dir=inout}
L 7 -100 210 -80 210 {}
T {B1BP} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=B1BM dir=inout}
L 7 -100 230 -80 230 {}
T {B1BM} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=B2P dir=inout}
L 7 -100 250 -80 250 {}
T {B2P} -75 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=B2M dir=inout}
L 7 -100 270 -80 270 {}
T {B2M} -75 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=B4P dir=inout}
L 7 -100 290 -80 290 {}
T {B4P} -75 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=B4M dir=inout}
L 7 -100 310 -80 310 {}
T {B4M} -75 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=VSS dir=inout}
L 7 -100 330 -80 330 {}
T {VSS} -75 324 0 0 0.2 0.2 {}
