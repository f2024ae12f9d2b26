v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -200 -520 0 0 0.3 0.3 {}
T {bedsa_trkboot.sch   comparator track-line bootstrap} -200 -490 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -200 -460 0 0 0.3 0.3 {}
T {OUT follows IN + VDD while TRK is high and sits at ground otherwise.} -200 -420 0 0 0.25 0.25 {}
T {It gates the nine track switches on one side of the bank.} -200 -395 0 0 0.25 0.25 {}
N 80 -200 80 -100 {lab=TRK}
N 80 -100 80 0 {lab=TRK}
N 120 -170 120 -100 {lab=Y}
N 120 -100 120 -30 {lab=Y}
N 120 -100 280 -100 {lab=Y}
N 120 -200 140 -200 {lab=VDD}
N 140 -200 140 -230 {lab=VDD}
N 140 -230 120 -230 {lab=VDD}
N 320 -100 340 -100 {lab=CT}
N 340 -100 340 -130 {lab=CT}
N 320 -130 340 -130 {lab=CT}
N 340 -130 500 -130 {lab=CT}
N 500 -170 500 -130 {lab=CT}
N 500 -130 500 -30 {lab=CT}
N 500 -200 520 -200 {lab=CT}
N 520 -200 520 -170 {lab=CT}
N 520 -170 500 -170 {lab=CT}
N 120 30 500 30 {lab=CB}
N 500 30 500 70 {lab=CB}
N 500 30 720 30 {lab=CB}
N 320 -70 440 -70 {lab=OUT}
N 440 -70 660 -70 {lab=OUT}
N 660 -70 920 -70 {lab=OUT}
N 920 -70 920 -30 {lab=OUT}
N 920 -70 1040 -70 {lab=OUT}
N 460 -200 440 -200 {lab=OUT}
N 440 -200 440 -70 {lab=OUT}
N 680 60 660 60 {lab=OUT}
N 660 60 660 -70 {lab=OUT}
N 920 30 920 70 {lab=GD}
N 460 100 440 100 {lab=TRKB}
N 440 100 440 160 {lab=TRKB}
N 440 160 880 160 {lab=TRKB}
N 880 160 880 100 {lab=TRKB}
N 720 90 720 200 {lab=IN}
N 720 200 1040 200 {lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=TRK}
T {holds MF off while TRK is low} 20 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VSS}
T {MF gate to the cap bottom, not ground} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: line of nine gates up in 100 ps} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF: six times the line load, 85% of VDD} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l4 lab=VDD}
T {recharges CB to VDD, well on CT} 540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l6 lab=VSS}
T {CB bottom to ground while off} 380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=ME l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 60 0 1 {name=l7 lab=VSS}
T {CB bottom to IN while on} 740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l9 lab=VSS}
T {cascode: MC never sees IN + VDD} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l11 lab=VSS}
T {line to ground while off} 940 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -70 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 1040 200 0 1 {name=l13 lab=IN}
C {lab_pin.sym} 440 160 0 0 {name=l14 lab=TRKB}
C {ipin.sym} -180 -340 0 0 {name=p1 lab=IN}
C {opin.sym} -180 -310 0 0 {name=p2 lab=OUT}
C {ipin.sym} -180 -280 0 0 {name=p3 lab=TRK}
C {ipin.sym} -180 -250 0 0 {name=p4 lab=TRKB}
C {iopin.sym} -180 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -190 0 0 {name=p6 lab=VSS}
