v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------} -100 -260 0 0 0.3 0.3 {}
T {bedsa_bsw.sch   NMOS switch on a boosted gate line} -100 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------------} -100 -200 0 0 0.3 0.3 {}
T {For a fixed source level between 0.55 and 0.65 V. G swings from VSS to the
booster level, at most VDD + 0.475 V, so no terminal pair exceeds VDD.} -100 -160 0 0 0.25 0.25 {}

N 120 -40 120 70 {lab=A}
N 120 130 120 240 {lab=B}
N -40 100 80 100 {lab=G}
N 120 100 160 100 {lab=VSS}

C {iopin.sym} 120 -40 3 0 {name=p1 lab=A}
C {iopin.sym} 120 240 1 0 {name=p2 lab=B}
C {ipin.sym} -40 100 0 0 {name=p3 lab=G}
C {iopin.sym} 160 100 0 0 {name=p4 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8u: 290 ohm at 0.65 V with the gate at 1.48 V, ss_cold.
12 fF of gate, two switches a 30 fF booster line} 180 60 0 0 0.2 0.2 {}
