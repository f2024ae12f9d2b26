v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {small load on the CLK pin} 50 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {threshold near mid-supply with M1} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 -70 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -100 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=VDDD}
T {restores the edge for the logic input} 450 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as M3} 450 -10 0 0 0.2 0.2 {}
