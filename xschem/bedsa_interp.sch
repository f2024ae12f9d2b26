v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=AP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=AM}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=BP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=BM}
C {opin.sym} -400 -240 0 0 {name=p5 lab=MP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=MM}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {------------------------------------------------------------} -400 -540 0 0 0.3 0.3 {}
T {bedsa_interp.sch   midpoint of two preamplifier outputs} -400 -510 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=AP}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=MP}
T {25 kohm: 50 kohm between neighbours, equal to the load} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=R2 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 0 {name=l3 sig_type=std_logic lab=MP}
C {lab_pin.sym} 420 130 0 0 {name=l4 sig_type=std_logic lab=BP}
T {matches R1} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 100 0 0 {name=R3 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l5 sig_type=std_logic lab=AM}
C {lab_pin.sym} 740 130 0 0 {name=l6 sig_type=std_logic lab=MM}
T {matches R1} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 100 0 0 {name=R4 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 70 0 0 {name=l7 sig_type=std_logic lab=MM}
C {lab_pin.sym} 1060 130 0 0 {name=l8 sig_type=std_logic lab=BM}
T {matches R1} 1000 150 0 0 0.2 0.2 {}
