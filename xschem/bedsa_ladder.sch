v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=T1}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=T2}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=T3}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=T4}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=T5}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=T6}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=T7}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=T8}
C {iopin.sym} -400 0 0 0 {name=p11 lab=T9}
C {iopin.sym} -400 40 0 0 {name=p12 lab=T10}
C {iopin.sym} -400 80 0 0 {name=p13 lab=T11}
C {iopin.sym} -400 120 0 0 {name=p14 lab=T12}
C {iopin.sym} -400 160 0 0 {name=p15 lab=T13}
C {iopin.sym} -400 200 0 0 {name=p16 lab=T14}
C {iopin.sym} -400 240 0 0 {name=p17 lab=T15}
C {iopin.sym} -400 280 0 0 {name=p18 lab=VSS}
T {------------------------------------------------------------} -400 -540 0 0 0.3 0.3 {}
T {bedsa_ladder.sch   16-segment reference ladder, 25 mV steps} -400 -510 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=T1}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=VREFN}
T {400 ohm: 0.6 mV drop in each 10 ohm reference source} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=R2 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 0 {name=l3 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 130 0 0 {name=l4 sig_type=std_logic lab=T1}
T {as R1} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 100 0 0 {name=R3 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l5 sig_type=std_logic lab=T3}
C {lab_pin.sym} 740 130 0 0 {name=l6 sig_type=std_logic lab=T2}
T {as R1} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 100 0 0 {name=R4 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 70 0 0 {name=l7 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1060 130 0 0 {name=l8 sig_type=std_logic lab=T3}
T {as R1} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 100 0 0 {name=R5 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 70 0 0 {name=l9 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1380 130 0 0 {name=l10 sig_type=std_logic lab=T4}
T {as R1} 1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=R6 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 70 0 0 {name=l11 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1700 130 0 0 {name=l12 sig_type=std_logic lab=T5}
T {as R1} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=R7 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 330 0 0 {name=l13 sig_type=std_logic lab=T7}
C {lab_pin.sym} 100 390 0 0 {name=l14 sig_type=std_logic lab=T6}
T {as R1} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 360 0 0 {name=R8 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 330 0 0 {name=l15 sig_type=std_logic lab=T8}
C {lab_pin.sym} 420 390 0 0 {name=l16 sig_type=std_logic lab=T7}
T {as R1} 360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 360 0 0 {name=R9 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 330 0 0 {name=l17 sig_type=std_logic lab=T9}
C {lab_pin.sym} 740 390 0 0 {name=l18 sig_type=std_logic lab=T8}
T {as R1} 680 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 360 0 0 {name=R10 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 330 0 0 {name=l19 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1060 390 0 0 {name=l20 sig_type=std_logic lab=T9}
T {as R1} 1000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 360 0 0 {name=R11 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 330 0 0 {name=l21 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1380 390 0 0 {name=l22 sig_type=std_logic lab=T10}
T {as R1} 1320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 360 0 0 {name=R12 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 330 0 0 {name=l23 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1700 390 0 0 {name=l24 sig_type=std_logic lab=T11}
T {as R1} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 620 0 0 {name=R13 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 590 0 0 {name=l25 sig_type=std_logic lab=T13}
C {lab_pin.sym} 100 650 0 0 {name=l26 sig_type=std_logic lab=T12}
T {as R1} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 620 0 0 {name=R14 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 590 0 0 {name=l27 sig_type=std_logic lab=T14}
C {lab_pin.sym} 420 650 0 0 {name=l28 sig_type=std_logic lab=T13}
T {as R1} 360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 620 0 0 {name=R15 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 590 0 0 {name=l29 sig_type=std_logic lab=T15}
C {lab_pin.sym} 740 650 0 0 {name=l30 sig_type=std_logic lab=T14}
T {as R1} 680 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 620 0 0 {name=R16 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 590 0 0 {name=l31 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1060 650 0 0 {name=l32 sig_type=std_logic lab=T15}
T {as R1} 1000 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 620 0 0 {name=C3 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 590 0 0 {name=l33 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1380 650 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 1320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 620 0 0 {name=C5 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l35 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1700 650 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 1640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 880 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 100 850 0 0 {name=l37 sig_type=std_logic lab=T6}
C {lab_pin.sym} 100 910 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.6 pF: takes the DAC kicks of T6 and T10} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 880 0 0 {name=C7 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l39 sig_type=std_logic lab=T7}
C {lab_pin.sym} 420 910 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 880 0 0 {name=C8 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l41 sig_type=std_logic lab=T8}
C {lab_pin.sym} 740 910 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 880 0 0 {name=C9 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l43 sig_type=std_logic lab=T9}
C {lab_pin.sym} 1060 910 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 880 0 0 {name=C10 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=l45 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1380 910 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {0.6 pF: takes the DAC kicks of T6 and T10} 1320 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 880 0 0 {name=C11 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 0 {name=l47 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1700 910 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 1640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1140 0 0 {name=C13 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1110 0 0 {name=l49 sig_type=std_logic lab=T13}
C {lab_pin.sym} 100 1170 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {0.3 pF: comparator kicks only} 40 1190 0 0 0.2 0.2 {}
