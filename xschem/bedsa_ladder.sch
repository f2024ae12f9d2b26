v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -600 -220 0 0 0.3 0.3 {}
T {bedsa_ladder.sch   16-segment reference ladder, 25 mV steps} -600 -190 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -600 -160 0 0 0.3 0.3 {}
N -600 0 200 0 {lab=VREFP}
N 200 0 200 50 {lab=VREFP}
N 200 110 200 210 {lab=T15}
N 200 270 200 370 {lab=T14}
N 200 430 200 530 {lab=T13}
N 200 590 200 690 {lab=T12}
N 200 750 200 850 {lab=T11}
N 200 910 200 1010 {lab=T10}
N 200 1070 200 1170 {lab=T9}
N 200 1230 200 1330 {lab=T8}
N 200 1390 200 1490 {lab=T7}
N 200 1550 200 1650 {lab=T6}
N 200 1710 200 1810 {lab=T5}
N 200 1870 200 1970 {lab=T4}
N 200 2030 200 2130 {lab=T3}
N 200 2190 200 2290 {lab=T2}
N 200 2350 200 2450 {lab=T1}
N 200 2510 200 2560 {lab=VREFN}
N -600 2560 200 2560 {lab=VREFN}
N 200 160 800 160 {lab=T15}
N 200 320 800 320 {lab=T14}
N 200 480 800 480 {lab=T13}
N 200 640 800 640 {lab=T12}
N 200 800 800 800 {lab=T11}
N 200 960 800 960 {lab=T10}
N 200 1120 800 1120 {lab=T9}
N 200 1280 800 1280 {lab=T8}
N 200 1440 800 1440 {lab=T7}
N 200 1600 800 1600 {lab=T6}
N 200 1760 800 1760 {lab=T5}
N 200 1920 800 1920 {lab=T4}
N 200 2080 800 2080 {lab=T3}
N 200 2240 800 2240 {lab=T2}
N 200 2400 800 2400 {lab=T1}
N 200 480 -300 480 {lab=T13}
N 200 800 -300 800 {lab=T11}
N 200 960 -300 960 {lab=T10}
N 200 1120 -300 1120 {lab=T9}
N 200 1280 -300 1280 {lab=T8}
N 200 1440 -300 1440 {lab=T7}
N 200 1600 -300 1600 {lab=T6}
N 200 1760 -300 1760 {lab=T5}
N 200 2080 -300 2080 {lab=T3}
N -300 540 -300 570 {lab=VSS}
N -300 860 -300 890 {lab=VSS}
N -300 1020 -300 1050 {lab=VSS}
N -300 1180 -300 1210 {lab=VSS}
N -300 1340 -300 1370 {lab=VSS}
N -300 1500 -300 1530 {lab=VSS}
N -300 1660 -300 1690 {lab=VSS}
N -300 1820 -300 1850 {lab=VSS}
N -300 2140 -300 2170 {lab=VSS}
N -600 2640 -500 2640 {lab=VSS}
C {sg13g2_pr/rppd.sym} 200 2480 0 0 {name=R1 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {400 ohm: 0.6 mV drop in each} -60 2460 0 0 0.2 0.2 {}
T {10 ohm reference source} -60 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2320 0 0 {name=R2 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2160 0 0 {name=R3 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=R4 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1840 0 0 {name=R5 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1680 0 0 {name=R6 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1520 0 0 {name=R7 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=R8 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=R9 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=R10 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 880 0 0 {name=R11 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=R12 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 560 0 0 {name=R13 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R14 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R15 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 80 0 0 {name=R16 w=2u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 120 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 2110 0 0 {name=C3 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 2170 0 1 {name=l1 lab=VSS}
T {0.3 pF: comparator kicks only} -580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1790 0 0 {name=C5 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1850 0 1 {name=l2 lab=VSS}
T {0.3 pF: comparator kicks only} -580 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1630 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1690 0 1 {name=l3 lab=VSS}
T {0.6 pF: takes the DAC kicks} -580 1650 0 0 0.2 0.2 {}
T {of T6 and T10} -580 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1470 0 0 {name=C7 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1530 0 1 {name=l4 lab=VSS}
T {0.3 pF: comparator kicks only} -580 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1310 0 0 {name=C8 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1370 0 1 {name=l5 lab=VSS}
T {0.3 pF: comparator kicks only} -580 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 1150 0 0 {name=C9 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1210 0 1 {name=l6 lab=VSS}
T {0.3 pF: comparator kicks only} -580 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 990 0 0 {name=C10 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1050 0 1 {name=l7 lab=VSS}
T {0.6 pF: takes the DAC kicks} -580 1010 0 0 0.2 0.2 {}
T {of T6 and T10} -580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 830 0 0 {name=C11 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 890 0 1 {name=l8 lab=VSS}
T {0.3 pF: comparator kicks only} -580 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 510 0 0 {name=C13 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -300 570 0 1 {name=l9 lab=VSS}
T {0.3 pF: comparator kicks only} -580 530 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 2640 0 1 {name=l10 lab=VSS}
C {iopin.sym} -600 0 0 1 {name=p1 lab=VREFP}
C {iopin.sym} -600 2560 0 1 {name=p2 lab=VREFN}
C {iopin.sym} 800 2400 0 0 {name=p3 lab=T1}
C {iopin.sym} 800 2240 0 0 {name=p4 lab=T2}
C {iopin.sym} 800 2080 0 0 {name=p5 lab=T3}
C {iopin.sym} 800 1920 0 0 {name=p6 lab=T4}
C {iopin.sym} 800 1760 0 0 {name=p7 lab=T5}
C {iopin.sym} 800 1600 0 0 {name=p8 lab=T6}
C {iopin.sym} 800 1440 0 0 {name=p9 lab=T7}
C {iopin.sym} 800 1280 0 0 {name=p10 lab=T8}
C {iopin.sym} 800 1120 0 0 {name=p11 lab=T9}
C {iopin.sym} 800 960 0 0 {name=p12 lab=T10}
C {iopin.sym} 800 800 0 0 {name=p13 lab=T11}
C {iopin.sym} 800 640 0 0 {name=p14 lab=T12}
C {iopin.sym} 800 480 0 0 {name=p15 lab=T13}
C {iopin.sym} 800 320 0 0 {name=p16 lab=T14}
C {iopin.sym} 800 160 0 0 {name=p17 lab=T15}
C {iopin.sym} -600 2640 0 1 {name=p18 lab=VSS}
