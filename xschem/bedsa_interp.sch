v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -100 -340 0 0 0.3 0.3 {}
T {bedsa_interp.sch   midpoint of two preamplifier outputs} -100 -310 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -100 -280 0 0 0.3 0.3 {}
N -100 -100 200 -100 {lab=AP}
N 200 -100 200 -60 {lab=AP}
N 200 0 200 60 {lab=MP}
N 200 30 500 30 {lab=MP}
N 200 120 200 160 {lab=BP}
N 200 160 -100 160 {lab=BP}
N -100 300 200 300 {lab=AM}
N 200 300 200 340 {lab=AM}
N 200 400 200 460 {lab=MM}
N 200 430 500 430 {lab=MM}
N 200 520 200 560 {lab=BM}
N 200 560 -100 560 {lab=BM}
C {sg13g2_pr/rppd.sym} 200 -30 0 0 {name=R1 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {25 kohm: 50 kohm between neighbours,} -60 -50 0 0 0.2 0.2 {}
T {equal to the load} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 90 0 0 {name=R2 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches R1} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 370 0 0 {name=R3 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches R1} 80 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 490 0 0 {name=R4 w=0.5u l=48.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches R1} 80 480 0 0 0.2 0.2 {}
T {resistor bodies on VSS} -100 650 0 0 0.2 0.2 {}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=AP}
C {ipin.sym} -100 300 0 0 {name=p2 lab=AM}
C {ipin.sym} -100 160 0 0 {name=p3 lab=BP}
C {ipin.sym} -100 560 0 0 {name=p4 lab=BM}
C {opin.sym} 500 30 0 0 {name=p5 lab=MP}
C {opin.sym} 500 430 0 0 {name=p6 lab=MM}
C {iopin.sym} -100 620 0 1 {name=p7 lab=VSS}
