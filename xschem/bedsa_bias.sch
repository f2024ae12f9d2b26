v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_bias.sch   resistor-defined bias, start-up and V03 buffer} 0 -500 0 0 0.4 0.4 {}
T {Beta multiplier: RS across the 4:1 NMOS pair sets 20 uA at tt} 0 -440 0 0 0.25 0.25 {}
T {VBN and VBP are the gates of 1u/1 and 2u/1 units of 5 uA; four units a branch keep them stiff} 0 -415 0 0 0.25 0.25 {}
N 0 -240 1760 -240 {lab=VDD}
N 0 440 1760 440 {lab=VSS}
N 180 -170 180 -240 {lab=VDD}
N 440 -170 440 -240 {lab=VDD}
N 540 -170 540 -240 {lab=VDD}
N 740 -170 740 -240 {lab=VDD}
N 1020 -170 1020 -240 {lab=VDD}
N 1280 -90 1280 -240 {lab=VDD}
N 180 170 180 440 {lab=VSS}
N 340 30 340 440 {lab=VSS}
N 540 300 540 440 {lab=VSS}
N 740 140 740 440 {lab=VSS}
N 840 270 840 440 {lab=VSS}
N 1020 300 1020 440 {lab=VSS}
N 1120 230 1120 440 {lab=VSS}
N 1280 140 1280 440 {lab=VSS}
N 1400 230 1400 440 {lab=VSS}
N 140 -140 100 -140 {lab=VSS}
N 180 -110 180 110 {lab=SX}
N 180 0 300 0 {lab=SX}
N 340 -30 340 -60 {lab=VBP}
N 340 -60 540 -60 {lab=VBP}
N 440 -110 440 -60 {lab=VBP}
N 540 -110 540 80 {lab=VBP}
N 580 -140 700 -140 {lab=VBP}
N 640 -140 640 -60 {lab=VBP}
N 640 -60 540 -60 {lab=VBP}
N 580 110 700 110 {lab=VBN}
N 640 110 640 30 {lab=VBN}
N 640 30 740 30 {lab=VBN}
N 740 -110 740 80 {lab=VBN}
N 740 30 840 30 {lab=VBN}
N 840 30 840 210 {lab=VBN}
N 540 140 540 240 {lab=NS}
N 140 140 100 140 {lab=VBN}
N 980 -140 940 -140 {lab=VBP}
N 1020 -110 1020 -10 {lab=NR}
N 1020 -60 960 -60 {lab=NR}
N 960 -60 960 20 {lab=NR}
N 960 20 980 20 {lab=NR}
N 1020 -60 1240 -60 {lab=NR}
N 1120 -60 1120 170 {lab=NR}
N 1020 50 1020 240 {lab=NV}
N 1280 -30 1280 80 {lab=V03}
N 1280 20 1760 20 {lab=V03}
N 1400 20 1400 170 {lab=V03}
N 1240 110 1200 110 {lab=VBN}
N 1700 -140 1760 -140 {lab=VBP}
N 1700 -100 1760 -100 {lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -140 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -140 0 1 {name=l4 lab=VDD}
T {four PMOS units, copies} 780 -220 0 0 0.2 0.2 {}
T {the branch current} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 0 1 {name=MP2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -140 0 0 {name=l8 lab=VDD}
T {four-unit PMOS diode, defines VBP} 560 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 110 0 0 {name=MN1 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 110 0 1 {name=l12 lab=VSS}
T {four-unit NMOS diode, defines VBN} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 110 0 1 {name=MN2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 0 {name=l16 lab=VSS}
T {sixteen units, K = 4 against MN1} 380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 270 0 0 {name=RS w=2u l=39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -60 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 540 180 0 0 {name=l17 lab=NS}
T {sets 20 uA at tt through} 580 260 0 0 0.2 0.2 {}
T {the 4:1 pair} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 240 0 0 {name=CBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF holds VBN} 680 340 0 0 0.2 0.2 {}
T {against gate kicks} 680 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -140 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF to VDD, so VBP} 260 -220 0 0 0.2 0.2 {}
T {follows supply steps} 260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=MS3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -140 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 100 -140 0 0 {name=l24 lab=VSS}
T {weak pull-up, well under 1 uA} 20 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 140 0 0 {name=MS2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 140 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 180 140 0 1 {name=l30 lab=VSS}
T {two units, clears SX} 20 220 0 0 0.2 0.2 {}
T {once VBN is up} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l32 lab=SX}
C {lab_pin.sym} 340 0 0 1 {name=l34 lab=VSS}
T {pulls VBP down from} 240 80 0 0 0.2 0.2 {}
T {the zero-current state} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=MV1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -140 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 1020 -140 0 1 {name=l38 lab=VDD}
T {one unit, 5 uA} 1060 -220 0 0 0.2 0.2 {}
T {into the replica} 1060 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MFD l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 -60 0 1 {name=l39 lab=NR}
T {replica of MF at} 880 70 0 0 0.2 0.2 {}
T {1/16 of its current} 880 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 270 0 0 {name=RV w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 140 0 0 {name=l43 lab=NV}
T {41 kohm, V03 near 0.25 V} 860 390 0 0 0.2 0.2 {}
T {for the tail headroom at 1.08 V} 860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MF l=0.2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 1 {name=l48 lab=VSS}
T {source follower,} 1340 -140 0 0 0.2 0.2 {}
T {1/gm near 600 ohm} 1340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 110 0 0 {name=MFS l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 110 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1280 110 0 1 {name=l52 lab=VSS}
T {16 units, 80 uA} 1300 160 0 0 0.2 0.2 {}
T {follower current} 1300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CV model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
T {1.5 pF: kick size against} 1440 260 0 0 0.2 0.2 {}
T {recovery time} 1440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CNR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {100 fF filters} 1140 260 0 0 0.2 0.2 {}
T {the follower gate} 1140 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -140 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1700 -100 0 0 {name=l61 lab=VBN}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 440 0 1 {name=p2 lab=VSS}
C {opin.sym} 1760 -100 0 0 {name=p3 lab=VBN}
C {opin.sym} 1760 -140 0 0 {name=p4 lab=VBP}
C {opin.sym} 1760 20 0 0 {name=p5 lab=V03}
