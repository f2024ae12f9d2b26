v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------} -340 -620 0 0 0.3 0.3 {}
T {bedsa_bootsw.sch   bootstrapped input sampling switch} -340 -590 0 0 0.3 0.3 {}
T {------------------------------------------------------------------} -340 -560 0 0 0.3 0.3 {}
T {Gate held at S + VDD while EN is high, so Ron stays flat over the input range.
No device sees more than VDD between gate and channel.} -340 -520 0 0 0.25 0.25 {}

N -340 -400 1300 -400 {lab=VDD}
N -340 400 1300 400 {lab=VSS}

N -280 -400 -280 -280 {lab=VDD}
N -280 -220 -280 0 {lab=END}
N -280 0 -280 120 {lab=END}
N -280 180 -280 400 {lab=VSS}
N -280 0 -180 0 {lab=END}
N -180 0 -180 30 {lab=END}

N 20 -400 20 -280 {lab=VDD}
N 20 -220 20 -100 {lab=Y}
N 20 -100 20 70 {lab=Y}
N 20 -100 220 -100 {lab=Y}
N 20 130 20 200 {lab=CB}

N 260 -130 260 -180 {lab=CT}
N 260 -180 400 -180 {lab=CT}
N 400 -180 560 -180 {lab=CT}
N 400 -30 400 -180 {lab=CT}
N 560 -400 560 -310 {lab=VDD}
N 560 -250 560 -180 {lab=CT}

N 260 -70 260 -20 {lab=G}
N 260 -20 900 -20 {lab=G}
N 900 -20 1060 -20 {lab=G}
N 1060 -20 1060 100 {lab=G}
N 1060 100 1080 100 {lab=G}
N 900 -20 900 30 {lab=G}

N 400 30 400 200 {lab=CB}
N 20 200 400 200 {lab=CB}
N 400 200 500 200 {lab=CB}
N 500 200 640 200 {lab=CB}
N 640 200 800 200 {lab=CB}
N 500 200 500 270 {lab=CB}
N 640 200 640 270 {lab=CB}
N 800 180 800 200 {lab=CB}
N 500 330 500 400 {lab=VSS}
N 640 330 640 400 {lab=VSS}

N 900 90 900 170 {lab=GD}
N 900 230 900 400 {lab=VSS}

N 1000 0 1120 0 {lab=S}
N 1120 0 1120 70 {lab=S}
N 1120 130 1120 160 {lab=D}
N 1120 160 1300 160 {lab=D}

C {iopin.sym} 1000 0 2 0 {name=p1 lab=S}
C {iopin.sym} 1300 160 0 0 {name=p2 lab=D}
C {ipin.sym} -340 -300 0 0 {name=p3 lab=EN}
C {ipin.sym} -340 300 0 0 {name=p4 lab=ENB}
C {iopin.sym} -340 -400 2 0 {name=p5 lab=VDD}
C {iopin.sym} -340 400 2 0 {name=p6 lab=VSS}
C {lab_pin.sym} 260 -180 0 1 {name=l1 lab=CT}
C {lab_pin.sym} 400 200 0 1 {name=l2 lab=CB}
C {lab_pin.sym} 20 -100 2 1 {name=l3 lab=Y}
C {lab_pin.sym} 900 -20 0 1 {name=l4 lab=G}
C {lab_pin.sym} 900 130 2 1 {name=l5 lab=GD}
C {lab_pin.sym} -280 0 0 1 {name=l6 lab=END}

T {Minimum inverter into CD: END falls over 0.1 to 0.4 ns} -340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -250 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -280 -250 2 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 150 0 0 {name=l9 lab=EN}
C {lab_pin.sym} -280 150 2 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -180 60 0 0 {name=CD model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l11 lab=VSS}
T {25 fF} -160 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 20 -250 2 1 {name=l13 lab=VDD}
T {Holds MF off while the switch is off} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 100 2 1 {name=l15 lab=VSS}
T {Pulls the MF gate to the cap bottom, not to ground} 40 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -100 2 1 {name=l16 lab=CT}
T {Passes the cap top to the gate, 2u for a 100 ps rise} 280 -110 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
T {Boost cap: 150 fF, ten times the gate load for 90% of VDD} 420 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 540 -280 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l17 lab=G}
C {lab_pin.sym} 560 -280 2 1 {name=l18 lab=CT}
T {Recharges the cap to VDD, well on CT} 580 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 500 300 2 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=MAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 300 0 0 {name=l21 lab=END}
C {lab_pin.sym} 640 300 2 1 {name=l22 lab=VSS}
T {Cap bottom to ground while off. MA leads at turn-off, MAD (2u)
lags at turn-on and holds the bottom while the gate charges} 440 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 150 0 0 {name=l23 lab=G}
C {lab_pin.sym} 800 120 0 0 {name=l24 lab=S}
C {lab_pin.sym} 800 150 2 1 {name=l25 lab=VSS}
T {Ties the cap bottom to the input while on} 700 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 60 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 900 60 2 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 900 200 2 1 {name=l29 lab=VSS}
T {Gate discharge, cascoded by MD against S + VDD} 920 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 2 1 {name=l30 lab=VSS}
T {Switch: 4u for about 250 ohm, 160 fF samples in 40 ps} 1140 60 0 0 0.2 0.2 {}
