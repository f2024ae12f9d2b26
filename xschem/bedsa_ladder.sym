v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 380 -80 380 -80 -20 {}
T {@symname} -60 385 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREFP dir=inout}
T {VREFP} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VREFN dir=inout}
T {VREFN} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=T1 dir=inout}
T {T1} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=T2 dir=inout}
T {T2} 75 55 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=T3 dir=inout}
T {T3} 75 75 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=T4 dir=inout}
T {T4} 75 95 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=T5 dir=inout}
T {T5} 75 115 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=T6 dir=inout}
T {T6} 75 135 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=T7 dir=inout}
T {T7} 75 155 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=T8 dir=inout}
T {T8} 75 175 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=T9 dir=inout}
T {T9} 75 195 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=T10 dir=inout}
T {T10} 75 215 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=T11 dir=inout}
T {T11} 75 235 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=T12 dir=inout}
T {T12} 75 255 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=T13 dir=inout}
T {T13} 75 275 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=T14 dir=inout}
T {T14} 75 295 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=T15 dir=inout}
T {T15} 75 315 0 1 0.15 0.15 {}
L 4 100 340 80 340 {}
B 5 97.5 337.5 102.5 342.5 {name=VSS dir=inout}
T {VSS} 75 335 0 1 0.15 0.15 {}
