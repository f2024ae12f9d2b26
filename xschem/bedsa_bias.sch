v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_bias.sch   resistor-defined bias, start-up and V03 buffer} -200 -300 0 0 0.4 0.4 {}
T {Beta multiplier: RS across the 4:1 NMOS pair sets 20 uA at tt} -200 -260 0 0 0.25 0.25 {}
T {VBN and VBP are the gates of 1u/1 and 2u/1 units of 5 uA; four units a branch keep them stiff} -200 -235 0 0 0.25 0.25 {}
T {four PMOS units, copies the branch current} 260 90 0 0 0.2 0.2 {}
T {four-unit PMOS diode, defines VBP} 260 270 0 0 0.2 0.2 {}
T {four-unit NMOS diode, defines VBN} 260 450 0 0 0.2 0.2 {}
T {sixteen units, K = 4 against MN1} 260 630 0 0 0.2 0.2 {}
T {sets 20 uA at tt through the 4:1 pair} 260 810 0 0 0.2 0.2 {}
T {600 fF holds VBN against gate kicks} 260 990 0 0 0.2 0.2 {}
T {600 fF to VDD, so VBP follows supply steps} 260 1170 0 0 0.2 0.2 {}
T {weak pull-up, well under 1 uA} 260 1350 0 0 0.2 0.2 {}
T {two units, clears SX once VBN is up} 780 90 0 0 0.2 0.2 {}
T {pulls VBP down from the zero-current state} 780 270 0 0 0.2 0.2 {}
T {one unit, 5 uA into the replica} 780 450 0 0 0.2 0.2 {}
T {replica of MF at 1/16 of its current} 780 630 0 0 0.2 0.2 {}
T {41 kohm, V03 near 0.25 V for the tail headroom at 1.08 V} 780 810 0 0 0.2 0.2 {}
T {source follower, 1/gm near 600 ohm} 780 990 0 0 0.2 0.2 {}
T {16 units, 80 uA follower current} 780 1170 0 0 0.2 0.2 {}
T {1.5 pF: kick size against recovery time} 780 1350 0 0 0.2 0.2 {}
T {100 fF filters the follower gate} 1300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MP2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 180 280 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 220 250 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 280 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MN1 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 180 460 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 220 490 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 460 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 180 640 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 220 670 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 220 640 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 820 0 0 {name=RS w=2u l=39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 790 0 1 {name=l17 lab=NS}
C {lab_pin.sym} 200 850 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 200 1030 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1180 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 200 1210 0 1 {name=l22 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l23 lab=SX}
C {lab_pin.sym} 180 1360 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 220 1330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 220 1360 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MS2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l27 lab=SX}
C {lab_pin.sym} 700 100 0 1 {name=l28 lab=VBN}
C {lab_pin.sym} 740 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 740 100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 700 280 0 1 {name=l32 lab=SX}
C {lab_pin.sym} 740 310 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 740 280 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MV1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l35 lab=NR}
C {lab_pin.sym} 700 460 0 1 {name=l36 lab=VBP}
C {lab_pin.sym} 740 430 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 740 460 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MFD l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l39 lab=NR}
C {lab_pin.sym} 700 640 0 1 {name=l40 lab=NR}
C {lab_pin.sym} 740 670 0 0 {name=l41 lab=NV}
C {lab_pin.sym} 740 640 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 820 0 0 {name=RV w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 790 0 1 {name=l43 lab=NV}
C {lab_pin.sym} 720 850 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MF l=0.2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 700 1000 0 1 {name=l46 lab=NR}
C {lab_pin.sym} 740 1030 0 0 {name=l47 lab=V03}
C {lab_pin.sym} 740 1000 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1180 0 0 {name=MFS l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1150 0 0 {name=l49 lab=V03}
C {lab_pin.sym} 700 1180 0 1 {name=l50 lab=VBN}
C {lab_pin.sym} 740 1210 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 740 1180 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1360 0 0 {name=CV model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 1 {name=l53 lab=V03}
C {lab_pin.sym} 720 1390 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 100 0 0 {name=CNR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l55 lab=NR}
C {lab_pin.sym} 1240 130 0 1 {name=l56 lab=VSS}
C {iopin.sym} -180 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -180 -70 0 0 {name=p2 lab=VSS}
C {opin.sym} -180 -40 0 0 {name=p3 lab=VBN}
C {opin.sym} -180 -10 0 0 {name=p4 lab=VBP}
C {opin.sym} -180 20 0 0 {name=p5 lab=V03}
