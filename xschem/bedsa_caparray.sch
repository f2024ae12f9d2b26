v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_caparray.sch   MDAC capacitor array, both sides} -300 -500 0 0 0.4 0.4 {}
T {Unit 5.11 x 5.11 um cap_cmim: 40 fF, kT/C and the 1% match set it} -300 -460 0 0 0.25 0.25 {}
T {Top plates face the summing node, bottom plates the drivers} -300 -435 0 0 0.25 0.25 {}
T {Per side: 1Ca, 1Cb, 2C (2 units), 4C (4 units) and Cf = 2C (2 units)} -300 -410 0 0 0.25 0.25 {}
T {Wire loads: 6 fF on each summing node, 2 fF on each other net} -300 -385 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1APt lab=XP}
C {lab_pin.sym} 0 30 0 0 {name=l1APb lab=B1AP}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1BPt lab=XP}
C {lab_pin.sym} 120 30 0 0 {name=l1BPb lab=B1BP}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l2APt lab=T2P}
C {lab_pin.sym} 240 30 0 0 {name=l2APb lab=B2P}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l2BPt lab=T2P}
C {lab_pin.sym} 360 30 0 0 {name=l2BPb lab=B2P}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4AP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l4APt lab=T4P}
C {lab_pin.sym} 480 30 0 0 {name=l4APb lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4BP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l4BPt lab=T4P}
C {lab_pin.sym} 600 30 0 0 {name=l4BPb lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C4CP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l4CPt lab=T4P}
C {lab_pin.sym} 720 30 0 0 {name=l4CPb lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C4DP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l4DPt lab=T4P}
C {lab_pin.sym} 840 30 0 0 {name=l4DPb lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CFAP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lFAPt lab=XP}
C {lab_pin.sym} 960 30 0 0 {name=lFAPb lab=OP}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CFBP model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=lFBPt lab=XP}
C {lab_pin.sym} 1080 30 0 0 {name=lFBPb lab=OP}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWXP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lwXPt lab=XP}
C {lab_pin.sym} 1200 30 0 0 {name=lwXPb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=CWT2P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=lwT2Pt lab=T2P}
C {lab_pin.sym} 1280 30 0 0 {name=lwT2Pb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 0 0 0 {name=CWT4P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=lwT4Pt lab=T4P}
C {lab_pin.sym} 1360 30 0 0 {name=lwT4Pb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 0 0 0 {name=CWB1AP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=lwB1APt lab=B1AP}
C {lab_pin.sym} 1440 30 0 0 {name=lwB1APb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 0 0 0 {name=CWB1BP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=lwB1BPt lab=B1BP}
C {lab_pin.sym} 1520 30 0 0 {name=lwB1BPb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CWB2P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lwB2Pt lab=B2P}
C {lab_pin.sym} 1600 30 0 0 {name=lwB2Pb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CWB4P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=lwB4Pt lab=B4P}
C {lab_pin.sym} 1680 30 0 0 {name=lwB4Pb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=CWOP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=lwOPt lab=OP}
C {lab_pin.sym} 1760 30 0 0 {name=lwOPb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l1AMt lab=XM}
C {lab_pin.sym} 0 430 0 0 {name=l1AMb lab=B1AM}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=C1BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l1BMt lab=XM}
C {lab_pin.sym} 120 430 0 0 {name=l1BMb lab=B1BM}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=C2AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l2AMt lab=T2M}
C {lab_pin.sym} 240 430 0 0 {name=l2AMb lab=B2M}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=C2BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l2BMt lab=T2M}
C {lab_pin.sym} 360 430 0 0 {name=l2BMb lab=B2M}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=C4AM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l4AMt lab=T4M}
C {lab_pin.sym} 480 430 0 0 {name=l4AMb lab=B4M}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C4BM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l4BMt lab=T4M}
C {lab_pin.sym} 600 430 0 0 {name=l4BMb lab=B4M}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C4CM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l4CMt lab=T4M}
C {lab_pin.sym} 720 430 0 0 {name=l4CMb lab=B4M}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=C4DM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l4DMt lab=T4M}
C {lab_pin.sym} 840 430 0 0 {name=l4DMb lab=B4M}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CFAM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=lFAMt lab=XM}
C {lab_pin.sym} 960 430 0 0 {name=lFAMb lab=OM}
C {sg13g2_pr/cap_cmim.sym} 1080 400 0 0 {name=CFBM model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=lFBMt lab=XM}
C {lab_pin.sym} 1080 430 0 0 {name=lFBMb lab=OM}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CWXM model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=lwXMt lab=XM}
C {lab_pin.sym} 1200 430 0 0 {name=lwXMb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 400 0 0 {name=CWT2M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=lwT2Mt lab=T2M}
C {lab_pin.sym} 1280 430 0 0 {name=lwT2Mb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 400 0 0 {name=CWT4M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1360 370 0 0 {name=lwT4Mt lab=T4M}
C {lab_pin.sym} 1360 430 0 0 {name=lwT4Mb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=CWB1AM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=lwB1AMt lab=B1AM}
C {lab_pin.sym} 1440 430 0 0 {name=lwB1AMb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 400 0 0 {name=CWB1BM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=lwB1BMt lab=B1BM}
C {lab_pin.sym} 1520 430 0 0 {name=lwB1BMb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CWB2M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=lwB2Mt lab=B2M}
C {lab_pin.sym} 1600 430 0 0 {name=lwB2Mb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 400 0 0 {name=CWB4M model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=lwB4Mt lab=B4M}
C {lab_pin.sym} 1680 430 0 0 {name=lwB4Mb lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 400 0 0 {name=CWOM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=lwOMt lab=OM}
C {lab_pin.sym} 1760 430 0 0 {name=lwOMb lab=VSS}
C {iopin.sym} -280 -300 0 0 {name=pXP lab=XP}
C {iopin.sym} -280 -275 0 0 {name=pXM lab=XM}
C {iopin.sym} -280 -250 0 0 {name=pOP lab=OP}
C {iopin.sym} -280 -225 0 0 {name=pOM lab=OM}
C {iopin.sym} -280 -200 0 0 {name=pT2P lab=T2P}
C {iopin.sym} -280 -175 0 0 {name=pT2M lab=T2M}
C {iopin.sym} -280 -150 0 0 {name=pT4P lab=T4P}
C {iopin.sym} -280 -125 0 0 {name=pT4M lab=T4M}
C {iopin.sym} -280 -100 0 0 {name=pB1AP lab=B1AP}
C {iopin.sym} -280 -75 0 0 {name=pB1AM lab=B1AM}
C {iopin.sym} -280 -50 0 0 {name=pB1BP lab=B1BP}
C {iopin.sym} -280 -25 0 0 {name=pB1BM lab=B1BM}
C {iopin.sym} -280 0 0 0 {name=pB2P lab=B2P}
C {iopin.sym} -280 25 0 0 {name=pB2M lab=B2M}
C {iopin.sym} -280 50 0 0 {name=pB4P lab=B4P}
C {iopin.sym} -280 75 0 0 {name=pB4M lab=B4M}
C {iopin.sym} -280 100 0 0 {name=pVSS lab=VSS}
