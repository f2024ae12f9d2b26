v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_nsw.sch   NMOS switch at the summing-node level} -100 -300 0 0 0.4 0.4 {}
N -100 20 70 20 {lab=A}
N 130 20 300 20 {lab=B}
N 100 -20 100 -100 {lab=EN}
N 100 -100 -100 -100 {lab=EN}
N 100 20 100 120 {lab=VSS}
N 100 120 -100 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 3 1 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: about 400 ohm at 0.3 V with a full VDDD gate} 160 -120 0 0 0.25 0.25 {}
T {Minimum length, small injection into the summing node} 160 -90 0 0 0.25 0.25 {}
C {iopin.sym} -100 20 0 1 {name=p1 lab=A}
C {iopin.sym} 300 20 0 0 {name=p2 lab=B}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=EN}
C {iopin.sym} -100 120 0 1 {name=p4 lab=VSS}
