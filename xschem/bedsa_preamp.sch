v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INM}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=FP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=FM}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=CP}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=CM}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 0 0 0 {name=p11 lab=TRK}
C {ipin.sym} -400 40 0 0 {name=p12 lab=TRKB}
C {ipin.sym} -400 80 0 0 {name=p13 lab=AZF}
C {ipin.sym} -400 120 0 0 {name=p14 lab=AZFB}
C {ipin.sym} -400 160 0 0 {name=p15 lab=AZC}
C {ipin.sym} -400 200 0 0 {name=p16 lab=AZCB}
C {ipin.sym} -400 240 0 0 {name=p17 lab=AZB}
C {opin.sym} -400 280 0 0 {name=p18 lab=OP}
C {opin.sym} -400 320 0 0 {name=p19 lab=OM}
T {------------------------------------------------------------} -400 -570 0 0 0.3 0.3 {}
T {bedsa_preamp.sch   auto-zeroed comparator preamplifier} -400 -540 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -510 0 0 0.3 0.3 {}
T {Each gate is tied to its own drain in auto-zero, so C1 and C2 store the pair offset.} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=XP}
T {20 fF: stores the offset, fine auto-zero settles in 1.8 ns at ss_hot} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 100 0 0 {name=C2 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l3 sig_type=std_logic lab=GM}
C {lab_pin.sym} 420 130 0 0 {name=l4 sig_type=std_logic lab=XM}
T {matches C1, top plate on the gate} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 100 0 0 {name=l6 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 760 130 0 0 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 760 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {track: 1u/0.13u, about 5 kohm at 0.6 V tt, 0.1 ns with C1} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1040 100 0 0 {name=l10 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 1080 130 0 0 {name=l11 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1080 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l13 sig_type=std_logic lab=INM}
C {lab_pin.sym} 1360 100 0 0 {name=l14 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1400 130 0 0 {name=l15 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1400 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MN1} 1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l17 sig_type=std_logic lab=INM}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=TRKB}
C {lab_pin.sym} 1720 130 0 0 {name=l19 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1720 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} 80 360 0 0 {name=l22 sig_type=std_logic lab=AZF}
C {lab_pin.sym} 120 390 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {fine tap 3u/0.13u: 1.6 kohm at 0.6 V tt, sets auto-zero settling} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=MP3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l25 sig_type=std_logic lab=FP}
C {lab_pin.sym} 400 360 0 0 {name=l26 sig_type=std_logic lab=AZFB}
C {lab_pin.sym} 440 390 0 0 {name=l27 sig_type=std_logic lab=XP}
C {lab_pin.sym} 440 360 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 360 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l29 sig_type=std_logic lab=FM}
C {lab_pin.sym} 720 360 0 0 {name=l30 sig_type=std_logic lab=AZF}
C {lab_pin.sym} 760 390 0 0 {name=l31 sig_type=std_logic lab=XM}
C {lab_pin.sym} 760 360 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as MN3} 680 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 330 0 0 {name=l33 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1040 360 0 0 {name=l34 sig_type=std_logic lab=AZFB}
C {lab_pin.sym} 1080 390 0 0 {name=l35 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1080 360 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 1000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 360 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 330 0 0 {name=l37 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1360 360 0 0 {name=l38 sig_type=std_logic lab=AZC}
C {lab_pin.sym} 1400 390 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1400 360 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {coarse tap: as the fine tap switch} 1320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 360 0 0 {name=MP5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l41 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1680 360 0 0 {name=l42 sig_type=std_logic lab=AZCB}
C {lab_pin.sym} 1720 390 0 0 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1720 360 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MN6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l45 sig_type=std_logic lab=CM}
C {lab_pin.sym} 80 620 0 0 {name=l46 sig_type=std_logic lab=AZC}
C {lab_pin.sym} 120 650 0 0 {name=l47 sig_type=std_logic lab=XM}
C {lab_pin.sym} 120 620 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as MN5} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 620 0 0 {name=MP6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l49 sig_type=std_logic lab=CM}
C {lab_pin.sym} 400 620 0 0 {name=l50 sig_type=std_logic lab=AZCB}
C {lab_pin.sym} 440 650 0 0 {name=l51 sig_type=std_logic lab=XM}
C {lab_pin.sym} 440 620 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {PMOS twice the NMOS width for an even on-resistance} 360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 620 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 590 0 0 {name=l53 sig_type=std_logic lab=OM}
C {lab_pin.sym} 720 620 0 0 {name=l54 sig_type=std_logic lab=GP}
C {lab_pin.sym} 760 650 0 0 {name=l55 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 760 620 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {2u/0.2u: small gate beside C1, 0.2u for output resistance} 680 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 620 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 590 0 0 {name=l57 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1040 620 0 0 {name=l58 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1080 650 0 0 {name=l59 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 620 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {matches M1} 1000 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 620 0 0 {name=M3 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1360 620 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1400 650 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 620 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {eight bias units as fingers, 40 uA: fine auto-zero settles in 1.8 ns} 1320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 620 0 0 {name=M4 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 590 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 620 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 650 0 0 {name=l67 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1720 620 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {three bias units, 15 uA: three quarters of the branch bypass R1} 1640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=M5 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 880 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 910 0 0 {name=l71 sig_type=std_logic lab=OP}
C {lab_pin.sym} 120 880 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {matches M4} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 880 0 0 {name=R1 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 850 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 910 0 0 {name=l74 sig_type=std_logic lab=OM}
T {50 kohm at 5 uA: 0.25 V drop, output near 0.8 V at 1.08 V} 360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 880 0 0 {name=R2 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 850 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 910 0 0 {name=l76 sig_type=std_logic lab=OP}
T {matches R1} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 880 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l77 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1040 880 0 0 {name=l78 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1080 910 0 0 {name=l79 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1080 880 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {auto-zero 2u: PMOS alone, the gate sits near 0.8 V to 0.95 V} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 880 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 850 0 0 {name=l81 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1360 880 0 0 {name=l82 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1400 910 0 0 {name=l83 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1400 880 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {matches M6} 1320 930 0 0 0.2 0.2 {}
