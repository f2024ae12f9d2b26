v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -100 -420 0 0 0.3 0.3 {}
T {bedsa_clkbuf.sch   clock input buffer, two inverters} -100 -390 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -100 -360 0 0 0.3 0.3 {}
N -100 -200 480 -200 {lab=VDDD}
N -100 200 480 200 {lab=VSS}
N 100 -110 100 -200 {lab=VDDD}
N 100 110 100 200 {lab=VSS}
N 60 -80 40 -80 {lab=IN}
N 40 -80 40 80 {lab=IN}
N 40 80 60 80 {lab=IN}
N -100 0 40 0 {lab=IN}
N 100 -50 100 50 {lab=X}
N 100 0 260 0 {lab=X}
N 320 -110 320 -200 {lab=VDDD}
N 320 110 320 200 {lab=VSS}
N 280 -80 260 -80 {lab=X}
N 260 -80 260 80 {lab=X}
N 260 80 280 80 {lab=X}
N 320 -50 320 50 {lab=OUT}
N 320 0 480 0 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 200 0 0 0 {name=l2 sig_type=std_logic lab=X}
T {small load on the CLK pin} -80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {threshold near mid-supply with M1} -80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {restores the edge for the logic input} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {as M3} 340 140 0 0 0.2 0.2 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {opin.sym} 480 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -100 -200 0 1 {name=p3 lab=VDDD}
C {iopin.sym} -100 200 0 1 {name=p4 lab=VSS}
