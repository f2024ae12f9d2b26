v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_tg.sch   mid-rail transmission gate} -200 -300 0 0 0.4 0.4 {}
T {4u NMOS: about 1.2 kohm with the PMOS at 0.6 V, tt} 160 80 0 0 0.25 0.25 {}
T {8u PMOS: twice the NMOS for hole mobility} 160 -120 0 0 0.25 0.25 {}
T {Minimum length for the least charge injection} 160 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 120 -130 0 0 {name=l5 lab=A}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 120 -70 0 0 {name=l7 lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l8 lab=VDD}
C {iopin.sym} -180 -220 0 0 {name=p1 lab=A}
C {iopin.sym} -180 -190 0 0 {name=p2 lab=B}
C {ipin.sym} -180 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -180 -130 0 0 {name=p4 lab=ENB}
C {iopin.sym} -180 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -70 0 0 {name=p6 lab=VSS}
