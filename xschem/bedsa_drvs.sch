v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -200 -540 0 0 0.3 0.3 {}
T {bedsa_drvs.sch   latch strobe driver with delayed rise} -200 -510 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -200 -480 0 0 0.3 0.3 {}
T {Delay stage} -200 -400 0 0 0.3 0.3 {}
T {Output gates} 660 -400 0 0 0.3 0.3 {}
N -200 -300 1600 -300 {lab=VDDD}
N -200 400 1600 400 {lab=VSS}
N -200 -40 20 -40 {lab=IN}
N 100 -210 100 -300 {lab=VDDD}
N 460 -210 460 -300 {lab=VDDD}
N 760 -210 760 -300 {lab=VDDD}
N 1000 -210 1000 -300 {lab=VDDD}
N 1400 -210 1400 -300 {lab=VDDD}
N 100 130 100 400 {lab=VSS}
N 260 -30 260 400 {lab=VSS}
N 460 130 460 400 {lab=VSS}
N 760 150 760 400 {lab=VSS}
N 1400 130 1400 400 {lab=VSS}
N 60 -180 20 -180 {lab=IN}
N 20 -180 20 100 {lab=IN}
N 20 100 60 100 {lab=IN}
N 100 -150 100 -90 {lab=A}
N 100 -30 100 70 {lab=R}
N 100 -120 400 -120 {lab=A}
N 260 -120 260 -90 {lab=A}
N 420 -180 400 -180 {lab=A}
N 400 -180 400 100 {lab=A}
N 400 100 420 100 {lab=A}
N 460 -150 460 70 {lab=D}
N 460 -40 680 -40 {lab=D}
N 720 -180 680 -180 {lab=D}
N 680 -180 680 0 {lab=D}
N 680 0 720 0 {lab=D}
N 960 -180 920 -180 {lab=IN}
N 720 120 680 120 {lab=IN}
N 760 -150 760 -100 {lab=OUTB}
N 1000 -150 1000 -100 {lab=OUTB}
N 760 -100 1340 -100 {lab=OUTB}
N 760 -100 760 -30 {lab=OUTB}
N 760 30 760 90 {lab=N1}
N 1360 -180 1340 -180 {lab=OUTB}
N 1340 -180 1340 100 {lab=OUTB}
N 1340 100 1360 100 {lab=OUTB}
N 1400 -150 1400 70 {lab=OUT}
N 1400 -40 1600 -40 {lab=OUT}
N 1540 260 1600 260 {lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -180 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -180 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 180 -120 0 0 {name=l2 sig_type=std_logic lab=A}
T {recharges A within 50 ps} 130 -280 0 0 0.2 0.2 {}
T {after IN falls} 130 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 100 20 0 0 {name=l3 sig_type=std_logic lab=R}
T {about 6 kohm, with C1 sets the} -190 -130 0 0 0.2 0.2 {}
T {OUT rise delay, steadier over} -190 -110 0 0 0.2 0.2 {}
T {corners than a weak device} -190 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {switch only,} 120 170 0 0 0.2 0.2 {}
T {small against R1} 120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -60 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {about 24 fF} 270 200 0 0 0.2 0.2 {}
T {delay capacitor} 270 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -180 0 1 {name=l5 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 560 -40 0 0 {name=l6 sig_type=std_logic lab=D}
T {sharp delayed edge into} 490 -280 0 0 0.2 0.2 {}
T {8.5 um of NAND gates} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {falls after IN has already} 490 170 0 0 0.2 0.2 {}
T {turned the NAND off} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -180 0 0 {name=M5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l8 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1000 -180 0 1 {name=l9 sig_type=std_logic lab=VDDD}
T {OUTB rise into 50 fF and the OUT fall} 1030 -280 0 0 0.2 0.2 {}
T {start at once after IN falls} 1030 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -180 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -180 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 1200 -100 0 0 {name=l11 sig_type=std_logic lab=OUTB}
T {holds OUTB at VDDD against the} 790 -280 0 0 0.2 0.2 {}
T {kick of IN while D is low} 790 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M7 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 60 0 0 {name=l13 sig_type=std_logic lab=N1}
T {late input next to OUTB, stack} 860 0 0 0 0.2 0.2 {}
T {gives an OUTB fall below 100 ps} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 0 {name=M8 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 760 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {as M7} 790 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -180 0 0 {name=M9 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l16 sig_type=std_logic lab=VDDD}
T {OUT rise near 100 ps into the 110 fF} 1430 -280 0 0 0.2 0.2 {}
T {of fifteen latch tails at ss} 1430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=M10 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {fast OUT fall, the turn-off} 1430 170 0 0 0.2 0.2 {}
T {edge of every switch} 1430 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 260 0 0 {name=l18 sig_type=std_logic lab=OUTB}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=IN}
C {opin.sym} 1600 -40 0 0 {name=p2 lab=OUT}
C {opin.sym} 1600 260 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=VDDD}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
