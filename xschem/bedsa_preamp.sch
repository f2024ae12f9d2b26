v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {bedsa_preamp.sch   auto-zeroed comparator preamplifier} -400 -590 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
T {In auto-zero each input device is tied to its own drain, so C1 and C2 hold the pair offset.} -400 -520 0 0 0.25 0.25 {}
T {The switches are single NMOS devices on bootstrapped (TRKP, TRKM) and boosted (AZFP to AZCM) lines.} -400 -495 0 0 0.25 0.25 {}
N 120 -70 280 -70 {lab=XP}
N 280 -70 440 -70 {lab=XP}
N 440 -70 560 -70 {lab=XP}
N 560 -10 740 -10 {lab=GP}
N 740 -10 880 -10 {lab=GP}
N 740 -120 740 -10 {lab=GP}
N 740 -180 740 -200 {lab=OM}
N 740 -200 920 -200 {lab=OM}
N 920 -270 920 -200 {lab=OM}
N 920 -200 920 -40 {lab=OM}
N 920 -200 1000 -200 {lab=OM}
N 1000 -270 1000 -200 {lab=OM}
N 1000 -200 1060 -200 {lab=OM}
N 120 330 280 330 {lab=XM}
N 280 330 440 330 {lab=XM}
N 440 330 560 330 {lab=XM}
N 560 390 1240 390 {lab=GM}
N 1240 390 1240 -10 {lab=GM}
N 1140 -120 1140 -10 {lab=GM}
N 1140 -10 1240 -10 {lab=GM}
N 1240 -10 1280 -10 {lab=GM}
N 1140 -180 1140 -220 {lab=OP}
N 1140 -220 1320 -220 {lab=OP}
N 1320 -270 1320 -220 {lab=OP}
N 1320 -220 1320 -40 {lab=OP}
N 1320 -220 1420 -220 {lab=OP}
N 1420 -270 1420 -220 {lab=OP}
N 1420 -220 1480 -220 {lab=OP}
N 920 20 920 60 {lab=TAIL}
N 920 60 1120 60 {lab=TAIL}
N 1120 60 1320 60 {lab=TAIL}
N 1320 20 1320 60 {lab=TAIL}
N 1120 60 1120 90 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=TRKP}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=VSS}
T {track: 0.15u, 3 kohm is ample and the} 20 -200 0 0 0.2 0.2 {}
T {injection mismatch stays near 0.1 mV} 20 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l4 lab=FP}
C {lab_pin.sym} 240 -100 0 0 {name=l5 lab=AZFP}
C {lab_pin.sym} 280 -100 0 1 {name=l6 lab=VSS}
T {fine tap 1u: one boosted line a side,} 200 -40 0 0 0.2 0.2 {}
T {settles XP in 1.75 ns at ss_cold} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=l7 lab=CP}
C {lab_pin.sym} 400 -100 0 0 {name=l8 lab=AZCP}
C {lab_pin.sym} 440 -100 0 1 {name=l9 lab=VSS}
T {coarse tap: as MN3} 380 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -40 2 0 {name=C1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
T {45 fF, top plate on GP: keeps two} 580 -80 0 0 0.2 0.2 {}
T {thirds of the input against the gate load} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -150 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -150 0 0 {name=l10 lab=AZB}
C {lab_pin.sym} 740 -150 0 1 {name=l11 lab=VDD}
T {auto-zero 2u PMOS: GP sits near 0.85 V} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -10 0 0 {name=M1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l12 lab=VSS}
T {6u/0.3u: 4 mV pair sigma,} 940 -130 0 0 0.2 0.2 {}
T {ro for a gain of 7} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M4 l=1u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 920 -300 0 1 {name=l15 lab=VDD}
T {nine bias units, 45 uA} 820 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R1 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l16 lab=VDD}
T {50 kohm at 5 uA sets the} 1020 -380 0 0 0.2 0.2 {}
T {output near 0.85 V} 1020 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -200 0 1 {name=l17 lab=OM}
C {lab_pin.sym} 880 -10 0 0 {name=l38 lab=GP}
C {lab_pin.sym} 1280 -10 0 0 {name=l39 lab=GM}
C {lab_pin.sym} 560 -70 0 1 {name=l40 lab=XP}
C {lab_pin.sym} 560 330 0 1 {name=l41 lab=XM}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l18 lab=INM}
C {lab_pin.sym} 80 300 0 0 {name=l19 lab=TRKM}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=VSS}
T {as MN1} 20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l21 lab=FM}
C {lab_pin.sym} 240 300 0 0 {name=l22 lab=AZFM}
C {lab_pin.sym} 280 300 0 1 {name=l23 lab=VSS}
T {as MN3} 200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l24 lab=CM}
C {lab_pin.sym} 400 300 0 0 {name=l25 lab=AZCM}
C {lab_pin.sym} 440 300 0 1 {name=l26 lab=VSS}
T {as MN5} 380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 360 2 0 {name=C2 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
T {matches C1} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l27 lab=AZB}
C {lab_pin.sym} 1140 -150 0 1 {name=l28 lab=VDD}
T {matches M6} 1040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -10 0 0 {name=M2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l29 lab=VSS}
T {matches M1} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M5 l=1u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 1320 -300 0 1 {name=l32 lab=VDD}
T {matches M4} 1240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -300 0 0 {name=R2 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -330 0 1 {name=l33 lab=VDD}
T {matches R1} 1440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -220 0 1 {name=l34 lab=OP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M3 l=1u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 1120 150 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l37 lab=VSS}
T {20 bias units, 100 uA: fine auto-zero} 1140 150 0 0 0.2 0.2 {}
T {forgets the held sample at ss_cold} 1140 170 0 0 0.2 0.2 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -390 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -330 0 0 {name=p4 lab=INM}
C {ipin.sym} -380 -300 0 0 {name=p5 lab=FP}
C {ipin.sym} -380 -270 0 0 {name=p6 lab=FM}
C {ipin.sym} -380 -240 0 0 {name=p7 lab=CP}
C {ipin.sym} -380 -210 0 0 {name=p8 lab=CM}
C {ipin.sym} -380 -180 0 0 {name=p9 lab=VBN}
C {ipin.sym} -380 -150 0 0 {name=p10 lab=VBP}
C {ipin.sym} -380 -120 0 0 {name=p11 lab=TRKP}
C {ipin.sym} -380 -90 0 0 {name=p12 lab=TRKM}
C {ipin.sym} -380 -60 0 0 {name=p13 lab=AZFP}
C {ipin.sym} -380 -30 0 0 {name=p14 lab=AZFM}
C {ipin.sym} -380 0 0 0 {name=p15 lab=AZCP}
C {ipin.sym} -380 30 0 0 {name=p16 lab=AZCM}
C {ipin.sym} -380 60 0 0 {name=p17 lab=AZB}
C {opin.sym} -380 90 0 0 {name=p18 lab=OP}
C {opin.sym} -380 120 0 0 {name=p19 lab=OM}
