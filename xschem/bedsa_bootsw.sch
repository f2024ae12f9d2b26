v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_bootsw.sch   bootstrapped input sampling switch} -200 -400 0 0 0.4 0.4 {}
T {Gate held at S + VDD while EN is high, so Ron stays flat over the input range} -200 -360 0 0 0.25 0.25 {}
T {No device sees more than VDD between gate and channel} -200 -335 0 0 0.25 0.25 {}
T {Switch: 4u for about 250 ohm, 160 fF samples in 40 ps} 0 160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=S}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {Boost cap: 150 fF, ten times the gate load for 90% of VDD} 200 160 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CB model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l5 lab=CT}
C {lab_pin.sym} 200 130 0 0 {name=l6 lab=CB}
T {Bottom plate to ground while off} 400 160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=CB}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 420 130 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l10 lab=VSS}
T {Recharges the cap to VDD, well on CT} 600 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l12 lab=G}
C {lab_pin.sym} 620 -70 0 0 {name=l13 lab=CT}
C {lab_pin.sym} 620 -100 0 0 {name=l14 lab=CT}
T {Gate discharge, cascoded by MD against S + VDD} 800 160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l15 lab=G}
C {lab_pin.sym} 780 100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l17 lab=GD}
C {lab_pin.sym} 820 100 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=GD}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=VSS}
T {Ties the cap bottom to the input while on} 1000 160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l23 lab=S}
C {lab_pin.sym} 980 100 0 0 {name=l24 lab=G}
C {lab_pin.sym} 1020 130 0 0 {name=l25 lab=CB}
C {lab_pin.sym} 1020 100 0 0 {name=l26 lab=VSS}
T {Passes the cap top to the gate, 2u for a 100 ps rise} 1200 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l27 lab=CT}
C {lab_pin.sym} 1180 -100 0 0 {name=l28 lab=Y}
C {lab_pin.sym} 1220 -70 0 0 {name=l29 lab=G}
C {lab_pin.sym} 1220 -100 0 0 {name=l30 lab=CT}
T {Pulls the MF gate to the cap bottom, not to ground} 1400 160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 1380 100 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1420 130 0 0 {name=l33 lab=CB}
C {lab_pin.sym} 1420 100 0 0 {name=l34 lab=VSS}
T {Holds MF off while the switch is off} 1600 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1620 -70 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 1620 -100 0 0 {name=l38 lab=VDD}
C {iopin.sym} -180 -260 0 0 {name=p1 lab=S}
C {iopin.sym} -180 -230 0 0 {name=p2 lab=D}
C {ipin.sym} -180 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -180 -170 0 0 {name=p4 lab=ENB}
C {iopin.sym} -180 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -110 0 0 {name=p6 lab=VSS}
