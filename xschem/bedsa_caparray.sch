v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_caparray.sch   MDAC capacitor array, both sides} 0 -400 0 0 0.4 0.4 {}
T {Unit 5.11 x 5.11 um cap_cmim: 40 fF, kT/C and the 1% match set it} 0 -360 0 0 0.25 0.25 {}
T {Top plates face the summing node, bottom plates the drivers} 0 -335 0 0 0.25 0.25 {}
T {Per side: 1Ca, 1Cb, 2C (2 units), 4C (4 units) and Cf = 2C (2 units)} 0 -310 0 0 0.25 0.25 {}
T {Wire loads: 6 fF on each summing node, 2 fF on each other net} 0 -285 0 0 0.25 0.25 {}
T {P side} 0 -140 0 0 0.3 0.3 {}
N 0 0 470 0 {lab=B1AP}
N 530 0 670 0 {lab=XP}
N 0 140 470 140 {lab=B1BP}
N 530 140 670 140 {lab=XP}
N 600 0 600 140 {lab=XP}
N 600 140 600 220 {lab=XP}
N 600 220 1000 220 {lab=XP}
N 730 0 800 0 {lab=OP}
N 730 140 800 140 {lab=OP}
N 800 0 800 140 {lab=OP}
N 800 70 1000 70 {lab=OP}
N 0 430 440 430 {lab=B2P}
N 440 360 440 500 {lab=B2P}
N 440 360 470 360 {lab=B2P}
N 440 500 470 500 {lab=B2P}
N 530 360 560 360 {lab=T2P}
N 530 500 560 500 {lab=T2P}
N 560 360 560 500 {lab=T2P}
N 560 430 1000 430 {lab=T2P}
N 0 850 440 850 {lab=B4P}
N 440 640 440 1060 {lab=B4P}
N 440 640 470 640 {lab=B4P}
N 440 780 470 780 {lab=B4P}
N 440 920 470 920 {lab=B4P}
N 440 1060 470 1060 {lab=B4P}
N 530 640 560 640 {lab=T4P}
N 530 780 560 780 {lab=T4P}
N 530 920 560 920 {lab=T4P}
N 530 1060 560 1060 {lab=T4P}
N 560 640 560 1060 {lab=T4P}
N 560 850 1000 850 {lab=T4P}
C {sg13g2_pr/cap_cmim.sym} 500 0 1 0 {name=C1AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
T {1Ca} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 140 1 0 {name=C1BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
T {1Cb} 480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 360 1 0 {name=C2AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
T {2C, two units} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 1 0 {name=C2BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 640 1 0 {name=C4AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
T {4C, four units} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 780 1 0 {name=C4BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 920 1 0 {name=C4CP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1060 1 0 {name=C4DP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 0 3 0 {name=CFAP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
T {Cf = 2C, two units} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 140 3 0 {name=CFBP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=CWXP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 280 0 1 {name=l1 lab=VSS}
T {summing-node wire} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 460 0 0 {name=CWT2P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=CWT4P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 910 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 30 0 0 {name=CWB1AP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 60 0 1 {name=l4 lab=VSS}
T {2 fF wire loads} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 170 0 0 {name=CWB1BP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 200 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 460 0 0 {name=CWB2P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 490 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 880 0 0 {name=CWB4P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 910 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=CWOP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l8 lab=VSS}
T {M side, as the P side} 0 1060 0 0 0.3 0.3 {}
N 0 1200 470 1200 {lab=B1AM}
N 530 1200 670 1200 {lab=XM}
N 0 1340 470 1340 {lab=B1BM}
N 530 1340 670 1340 {lab=XM}
N 600 1200 600 1340 {lab=XM}
N 600 1340 600 1420 {lab=XM}
N 600 1420 1000 1420 {lab=XM}
N 730 1200 800 1200 {lab=OM}
N 730 1340 800 1340 {lab=OM}
N 800 1200 800 1340 {lab=OM}
N 800 1270 1000 1270 {lab=OM}
N 0 1630 440 1630 {lab=B2M}
N 440 1560 440 1700 {lab=B2M}
N 440 1560 470 1560 {lab=B2M}
N 440 1700 470 1700 {lab=B2M}
N 530 1560 560 1560 {lab=T2M}
N 530 1700 560 1700 {lab=T2M}
N 560 1560 560 1700 {lab=T2M}
N 560 1630 1000 1630 {lab=T2M}
N 0 2050 440 2050 {lab=B4M}
N 440 1840 440 2260 {lab=B4M}
N 440 1840 470 1840 {lab=B4M}
N 440 1980 470 1980 {lab=B4M}
N 440 2120 470 2120 {lab=B4M}
N 440 2260 470 2260 {lab=B4M}
N 530 1840 560 1840 {lab=T4M}
N 530 1980 560 1980 {lab=T4M}
N 530 2120 560 2120 {lab=T4M}
N 530 2260 560 2260 {lab=T4M}
N 560 1840 560 2260 {lab=T4M}
N 560 2050 1000 2050 {lab=T4M}
N 0 2380 100 2380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 1200 1 0 {name=C1AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1340 1 0 {name=C1BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1560 1 0 {name=C2AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1700 1 0 {name=C2BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1840 1 0 {name=C4AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 1980 1 0 {name=C4BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 2120 1 0 {name=C4CM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 2260 1 0 {name=C4DM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 1200 3 0 {name=CFAM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 1340 3 0 {name=CFBM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 1450 0 0 {name=CWXM model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 1480 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1660 0 0 {name=CWT2M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1690 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2080 0 0 {name=CWT4M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2110 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1230 0 0 {name=CWB1AM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1260 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1370 0 0 {name=CWB1BM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1400 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1660 0 0 {name=CWB2M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1690 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2080 0 0 {name=CWB4M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2110 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CWOM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1330 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 100 2380 0 1 {name=l17 lab=VSS}
C {iopin.sym} 1000 220 0 0 {name=pXP lab=XP}
C {iopin.sym} 1000 1420 0 0 {name=pXM lab=XM}
C {iopin.sym} 1000 70 0 0 {name=pOP lab=OP}
C {iopin.sym} 1000 1270 0 0 {name=pOM lab=OM}
C {iopin.sym} 1000 430 0 0 {name=pT2P lab=T2P}
C {iopin.sym} 1000 1630 0 0 {name=pT2M lab=T2M}
C {iopin.sym} 1000 850 0 0 {name=pT4P lab=T4P}
C {iopin.sym} 1000 2050 0 0 {name=pT4M lab=T4M}
C {iopin.sym} 0 0 0 1 {name=pB1AP lab=B1AP}
C {iopin.sym} 0 1200 0 1 {name=pB1AM lab=B1AM}
C {iopin.sym} 0 140 0 1 {name=pB1BP lab=B1BP}
C {iopin.sym} 0 1340 0 1 {name=pB1BM lab=B1BM}
C {iopin.sym} 0 430 0 1 {name=pB2P lab=B2P}
C {iopin.sym} 0 1630 0 1 {name=pB2M lab=B2M}
C {iopin.sym} 0 850 0 1 {name=pB4P lab=B4P}
C {iopin.sym} 0 2050 0 1 {name=pB4M lab=B4M}
C {iopin.sym} 0 2380 0 1 {name=pVSS lab=VSS}
