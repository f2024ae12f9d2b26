v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_nsw.sch   NMOS switch at the summing-node level} -200 -300 0 0 0.4 0.4 {}
T {2u: about 400 ohm at 0.3 V with a full VDDD gate} 160 80 0 0 0.25 0.25 {}
T {Minimum length, small injection into the summing node} 160 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {iopin.sym} -180 -220 0 0 {name=p1 lab=A}
C {iopin.sym} -180 -190 0 0 {name=p2 lab=B}
C {ipin.sym} -180 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} -180 -130 0 0 {name=p4 lab=VSS}
