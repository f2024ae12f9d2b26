v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {Delay stage} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {recharges A within 50 ps after IN falls} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=R}
T {about 6 kohm, with C1 sets the OUT rise delay, steadier over corners than a weak device} 50 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=R}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {switch only, small against R1} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {about 24 fF delay capacitor} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {sharp delayed edge into 8.5 um of NAND gates} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {falls after IN has already turned the NAND off} 50 390 0 0 0.2 0.2 {}
T {Output gates} 800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l21 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -170 0 0 {name=l22 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 780 -200 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 -200 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {OUTB rise at once after IN falls, small so IN's edge kicks OUTB little} 850 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l25 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -70 0 0 {name=l26 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 780 -100 0 0 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 -100 0 0 {name=l28 sig_type=std_logic lab=VDDD}
T {holds OUTB at VDDD against the kick of IN while D is low} 850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 30 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {late input next to OUTB, stack gives an OUTB fall below 100 ps} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l35 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as M7} 850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l37 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 280 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 250 0 0 {name=l39 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 250 0 0 {name=l40 sig_type=std_logic lab=VDDD}
T {OUT rise below 100 ps into 20 fF of booster and switch gates at ss} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 380 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 350 0 0 {name=l43 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {fast OUT fall, the turn-off edge of every switch} 850 340 0 0 0.2 0.2 {}
