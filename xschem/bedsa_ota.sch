v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_ota.sch   two-stage Miller OTA, auto-zeroed loads} -1200 -760 0 0 0.4 0.4 {}
T {First-stage loads are cascoded NMOS whose gates are held on CHP and CHM. In P1 each load is} -1200 -710 0 0 0.25 0.25 {}
T {diode-connected with the inputs on V03, so it stores the offset current of its side.} -1200 -685 0 0 0.25 0.25 {}
T {CMC is reset to VREF in P1 while the MDAC holds the outputs at VCM, so CCMP and CCMM store VCM - VREF.} -1200 -660 0 0 0.25 0.25 {}
T {SC2 shorts the cascode sources in P1, so the output reset sees no differential current.} -1200 -635 0 0 0.25 0.25 {}
T {SDP and SDM turn on from P1BD, a slow inverse of P1, after SLP and SLM have opened, and take back the} -1200 -610 0 0 0.25 0.25 {}
T {charge that the storage switches leave on GP and GM, so the CMFB starts Phi2 near balance.} -1200 -585 0 0 0.25 0.25 {}
N -1200 -400 2700 -400 {lab=VDD}
N -1200 600 2700 600 {lab=VSS}
N -1200 -200 -1140 -200 {lab=VIP}
N -1200 -160 -1140 -160 {lab=VIM}
N -1200 -120 -1140 -120 {lab=P1}
N -1200 -80 -1140 -80 {lab=P1H}
N -1200 -40 -1140 -40 {lab=VBN}
N -1200 0 -1140 0 {lab=VBP}
N -900 -330 -900 -400 {lab=VDD}
N -940 -300 -980 -300 {lab=VBP}
N -900 -270 -900 -140 {lab=VCAS}
N -900 -200 -820 -200 {lab=VCAS}
N -820 -200 -820 -160 {lab=VCAS}
N -820 -100 -820 600 {lab=VSS}
N -900 -80 -900 -30 {lab=NB}
N -900 -60 -960 -60 {lab=NB}
N -960 -60 -960 0 {lab=NB}
N -960 0 -940 0 {lab=NB}
N -900 30 -900 600 {lab=VSS}
N -620 -330 -620 -400 {lab=VDD}
N -620 -240 -680 -240 {lab=VBPL}
N -680 -240 -680 -300 {lab=VBPL}
N -680 -300 -660 -300 {lab=VBPL}
N -620 -270 -620 -30 {lab=VBPL}
N -620 -150 -540 -150 {lab=VBPL}
N -540 -310 -540 -400 {lab=VDD}
N -540 -250 -540 -150 {lab=VBPL}
N -660 0 -700 0 {lab=VBN}
N -620 30 -620 600 {lab=VSS}
N -340 -330 -340 -400 {lab=VDD}
N -380 -300 -420 -300 {lab=VBP}
N -340 -270 -340 -140 {lab=VREF}
N -340 -80 -340 600 {lab=VSS}
N -340 -200 -260 -200 {lab=VREF}
N -260 -200 -260 -160 {lab=VREF}
N -260 -100 -260 600 {lab=VSS}
N -260 -200 -160 -200 {lab=VREF}
N -100 -200 -60 -200 {lab=CMC}
N -130 -240 -130 -280 {lab=P1}
N -130 -200 -130 -170 {lab=VSS}
N 620 -330 620 -400 {lab=VDD}
N 580 -300 540 -300 {lab=VBP}
N 620 -270 620 -220 {lab=TAIL}
N 460 -220 760 -220 {lab=TAIL}
N 460 -190 460 -220 {lab=TAIL}
N 420 -160 380 -160 {lab=VIP}
N 760 -190 760 -220 {lab=TAIL}
N 800 -160 840 -160 {lab=VIM}
N 460 -130 460 30 {lab=D1P}
N 420 60 380 60 {lab=VCAS}
N 460 90 460 170 {lab=NP}
N 460 230 460 600 {lab=VSS}
N 260 70 260 0 {lab=D1P}
N 260 0 460 0 {lab=D1P}
N 260 130 260 200 {lab=GP}
N 260 200 420 200 {lab=GP}
N 220 100 180 100 {lab=P1H}
N 320 200 320 270 {lab=GP}
N 320 330 320 600 {lab=VSS}
N 460 -60 540 -60 {lab=D1P}
N 540 -60 540 -30 {lab=D1P}
N 540 30 540 600 {lab=VSS}
N 760 -130 760 30 {lab=D1M}
N 800 60 840 60 {lab=VCAS}
N 760 90 760 170 {lab=NM}
N 760 230 760 600 {lab=VSS}
N 960 70 960 0 {lab=D1M}
N 960 0 760 0 {lab=D1M}
N 960 130 960 200 {lab=GM}
N 960 200 800 200 {lab=GM}
N 1000 100 1040 100 {lab=P1H}
N 900 200 900 270 {lab=GM}
N 900 330 900 600 {lab=VSS}
N 760 -60 680 -60 {lab=D1M}
N 680 -60 680 -30 {lab=D1M}
N 680 30 680 600 {lab=VSS}
N 1260 -330 1260 -400 {lab=VDD}
N 1220 -300 1180 -300 {lab=VBP}
N 1260 -270 1260 -220 {lab=TC}
N 1040 -220 1400 -220 {lab=TC}
N 1040 -190 1040 -220 {lab=TC}
N 1000 -160 960 -160 {lab=VREF}
N 1040 -130 1040 -80 {lab=D1P}
N 1280 -190 1280 -220 {lab=TC}
N 1240 -160 1200 -160 {lab=CMC}
N 1280 -130 1280 600 {lab=VSS}
N 1400 -190 1400 -220 {lab=TC}
N 1440 -160 1480 -160 {lab=VREF}
N 1400 -130 1400 -80 {lab=D1M}
N 1800 -330 1800 -400 {lab=VDD}
N 1760 -300 1720 -300 {lab=VBPL}
N 1800 -270 1800 -100 {lab=VOP}
N 1760 -70 1720 -70 {lab=VCAS}
N 1800 -40 1800 100 {lab=C2P}
N 1760 130 1720 130 {lab=D1P}
N 1800 160 1800 600 {lab=VSS}
N 1470 -180 1510 -180 {lab=D1P}
N 1570 -180 1630 -180 {lab=ZP}
N 1690 -180 1800 -180 {lab=VOP}
N 1800 -180 1900 -180 {lab=VOP}
N 1900 -180 1980 -180 {lab=VOP}
N 1900 -240 1900 -260 {lab=CMC}
N 1980 -180 1980 -150 {lab=VOP}
N 1980 -90 1980 -60 {lab=VSS}
N 1800 40 2070 40 {lab=C2P}
N 2130 40 2400 40 {lab=C2M}
N 2100 80 2100 120 {lab=P1}
N 2100 40 2100 10 {lab=VSS}
N 2400 -330 2400 -400 {lab=VDD}
N 2360 -300 2320 -300 {lab=VBPL}
N 2400 -270 2400 -100 {lab=VOM}
N 2360 -70 2320 -70 {lab=VCAS}
N 2400 -40 2400 100 {lab=C2M}
N 2360 130 2320 130 {lab=D1M}
N 2400 160 2400 600 {lab=VSS}
N 2070 -180 2110 -180 {lab=D1M}
N 2170 -180 2230 -180 {lab=ZM}
N 2290 -180 2400 -180 {lab=VOM}
N 2400 -180 2500 -180 {lab=VOM}
N 2500 -180 2580 -180 {lab=VOM}
N 2500 -240 2500 -260 {lab=CMC}
N 2580 -180 2580 -150 {lab=VOM}
N 2580 -90 2580 -60 {lab=VSS}
N 2580 -180 2760 -180 {lab=VOM}
N 2700 -260 2760 -260 {lab=VOP}
N -200 400 -160 400 {lab=P1}
N -160 340 -160 460 {lab=P1}
N -160 340 -120 340 {lab=P1}
N -160 460 -120 460 {lab=P1}
N -80 370 -80 430 {lab=P1BD}
N -80 400 -20 400 {lab=P1BD}
N -80 490 -80 600 {lab=VSS}
N 160 250 200 250 {lab=GP}
N 160 310 200 310 {lab=GP}
N 200 200 200 310 {lab=GP}
N 200 200 260 200 {lab=GP}
N 1060 250 1020 250 {lab=GM}
N 1060 310 1020 310 {lab=GM}
N 1020 200 1020 310 {lab=GM}
N 1020 200 960 200 {lab=GM}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MT l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 620 -300 0 1 {name=l2 lab=VDD}
T {20 VBP units, 100 uA tail} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 0 0 {name=MIP l=0.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l3 lab=VIP}
C {lab_pin.sym} 460 -160 0 1 {name=l4 lab=TAIL}
T {6 um2 for matching, about 25 fF} 200 -270 0 0 0.2 0.2 {}
T {of gate on the summing node} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -160 0 1 {name=MIM l=0.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -160 0 1 {name=l5 lab=VIM}
C {lab_pin.sym} 760 -160 0 0 {name=l6 lab=TAIL}
T {matched to MIP,} 840 -260 0 0 0.2 0.2 {}
T {bulk on TAIL for headroom} 840 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MKP l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l7 lab=VCAS}
C {lab_pin.sym} 460 60 0 1 {name=l8 lab=VSS}
T {cascode on VCAS,} 20 -10 0 0 0.2 0.2 {}
T {first-stage gain about 30} 20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 1 {name=MKM l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 60 0 1 {name=l9 lab=VCAS}
C {lab_pin.sym} 760 60 0 0 {name=l10 lab=VSS}
T {matched to MKP} 850 10 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 130 0 0 {name=l11 lab=NP}
C {lab_wire.sym} 760 130 0 0 {name=l12 lab=NM}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MLP l=0.2u w=9.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 200 0 1 {name=l13 lab=VSS}
T {density of MDP at 250 uA, so the P1 diode} 20 380 0 0 0.2 0.2 {}
T {sets D1 where the second stage balances} 20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 1 {name=MLM l=0.2u w=9.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=VSS}
T {matched to MLP} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 2 1 {name=SLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=P1H}
C {lab_pin.sym} 260 100 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 300 200 0 0 {name=l17 lab=GP}
T {P1H gate; R CH of 0.15 ns keeps the P1} 20 140 0 0 0.2 0.2 {}
T {diode loop, 0.25 ns at D1, stable} 20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 2 0 {name=SLM l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 1 {name=l18 lab=P1H}
C {lab_pin.sym} 960 100 0 0 {name=l19 lab=VSS}
C {lab_wire.sym} 940 200 0 0 {name=l20 lab=GM}
T {matched to SLP} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 300 0 0 {name=CHP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {300 fF, the largest that keeps} 20 440 0 0 0.2 0.2 {}
T {the P1 loop stable with SLP} 20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CHM model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {matched to CHP} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 0 0 0 {name=CWDP model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 520 -60 0 0 {name=l21 lab=D1P}
T {first-stage wire} 548 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 0 0 0 {name=CWDM model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 740 -60 0 0 {name=l22 lab=D1M}
T {first-stage wire} 686 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=MTC l=1u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 1260 -300 0 1 {name=l24 lab=VDD}
C {lab_wire.sym} 1340 -220 0 0 {name=l25 lab=TC}
C {lab_wire.sym} 560 -220 0 0 {name=l82 lab=TAIL}
T {26 VBP units, 130 uA, range} 1300 -370 0 0 0.2 0.2 {}
T {for the SLP charge after P1} 1300 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -160 0 0 {name=MCS l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -160 0 0 {name=l26 lab=CMC}
C {lab_pin.sym} 1280 -160 0 1 {name=l27 lab=TC}
T {senses CMC, W/L of} 1300 -60 0 0 0.2 0.2 {}
T {MRP and MRM together} 1300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -160 0 0 {name=MRP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -160 0 0 {name=l28 lab=VREF}
C {lab_pin.sym} 1040 -160 0 1 {name=l29 lab=TC}
C {lab_pin.sym} 1040 -80 0 0 {name=l30 lab=D1P}
T {steers half of the CM tail} 940 -40 0 0 0.2 0.2 {}
T {into D1P at balance} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -160 0 1 {name=MRM l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -160 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 1400 -160 0 0 {name=l32 lab=TC}
C {lab_pin.sym} 1400 -80 0 1 {name=l33 lab=D1M}
T {matched to MRP} 1420 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -300 0 0 {name=MVR l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} -340 -300 0 1 {name=l35 lab=VDD}
C {lab_wire.sym} -300 -200 0 0 {name=l36 lab=VREF}
T {four units, 20 uA into RVR} -480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -340 -110 0 0 {name=RVR w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm, VREF near 0.2 V,} -480 60 0 0 0.2 0.2 {}
T {so SCM resets CMC at ss_cold} -480 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 -130 0 0 {name=CVR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF holds VREF} -240 -20 0 0 0.2 0.2 {}
T {against the CMC reset} -240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 -220 1 0 {name=SCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -200 0 1 {name=l37 lab=CMC}
C {lab_pin.sym} -130 -280 0 1 {name=l38 lab=P1}
C {lab_pin.sym} -130 -170 0 1 {name=l39 lab=VSS}
T {CMC at 0.2 V, a plain P1 gate gives} -240 -370 0 0 0.2 0.2 {}
T {0.9 V of drive at ss_cold} -240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -210 0 0 {name=CCMP model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -260 0 1 {name=l40 lab=CMC}
T {40 fF Ccm, twice the gate of MCS} 1880 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -210 0 0 {name=CCMM model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -260 0 1 {name=l41 lab=CMC}
T {matched to CCMP} 2480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 3 0 {name=SC2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 120 0 0 {name=l42 lab=P1}
C {lab_pin.sym} 2100 10 0 1 {name=l43 lab=VSS}
C {lab_wire.sym} 1900 40 0 0 {name=l44 lab=C2P}
C {lab_wire.sym} 2300 40 0 0 {name=l45 lab=C2M}
T {100 ohm at 0.2 V against} 2020 160 0 0 0.2 0.2 {}
T {600 ohm of cascode sources} 2020 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 130 0 0 {name=MDP l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l46 lab=D1P}
C {lab_pin.sym} 1800 130 0 1 {name=l47 lab=VSS}
T {gm2 near 3 mS at 250 uA} 1840 240 0 0 0.2 0.2 {}
T {for the second pole} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 130 0 0 {name=MDM l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l48 lab=D1M}
C {lab_pin.sym} 2400 130 0 1 {name=l49 lab=VSS}
T {matched to MDP} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -70 0 0 {name=MCP l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l50 lab=VCAS}
C {lab_pin.sym} 1800 -70 0 1 {name=l51 lab=VSS}
T {cascode lifts second-stage} 1560 -20 0 0 0.2 0.2 {}
T {gain to PMOS ro} 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -70 0 0 {name=MCM l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 0 {name=l52 lab=VCAS}
C {lab_pin.sym} 2400 -70 0 1 {name=l53 lab=VSS}
T {matched to MCP} 2200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -300 0 0 {name=MOP l=0.5u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 0 {name=l54 lab=VBPL}
C {lab_pin.sym} 1800 -300 0 1 {name=l55 lab=VDD}
T {5x MPL, 250 uA output current} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=MOM l=0.5u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -300 0 0 {name=l56 lab=VBPL}
C {lab_pin.sym} 2400 -300 0 1 {name=l57 lab=VDD}
T {matched to MOP} 2200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 0 0 0 {name=MNL l=1u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -700 0 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} -620 0 0 1 {name=l59 lab=VSS}
T {10 VBN units,} -600 60 0 0 0.2 0.2 {}
T {50 uA into MPL} -600 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -300 0 0 {name=MPL l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -300 0 1 {name=l60 lab=VDD}
T {local diode, keeps} -760 -380 0 0 0.2 0.2 {}
T {output kicks off VBP} -760 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -540 -280 0 0 {name=CPL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -540 -150 0 1 {name=l61 lab=VBPL}
T {1 pF to VDD,} -500 -240 0 0 0.2 0.2 {}
T {1.5 ns with the diode} -500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 -180 3 0 {name=RZP w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1470 -180 0 0 {name=l62 lab=D1P}
C {lab_wire.sym} 1610 -180 0 0 {name=l63 lab=ZP}
T {800 ohm moves the Miller zero} 1440 -260 0 0 0.2 0.2 {}
T {into the left half plane} 1440 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2140 -180 3 0 {name=RZM w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -180 0 0 {name=l64 lab=D1M}
C {lab_wire.sym} 2210 -180 0 0 {name=l65 lab=ZM}
T {matched to RZP} 2060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -180 3 0 {name=CCP model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
T {110 fF Miller cap: GBW for a 1.35 ns} 1440 -140 0 0 0.2 0.2 {}
T {residue time constant at ss} 1440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -180 3 0 {name=CCM model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
T {matched to CCP} 2160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -300 0 0 {name=MVC l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -300 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} -900 -300 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -820 -200 0 1 {name=l68 lab=VCAS}
T {four units, 20 uA: stiff} -1080 -380 0 0 0.2 0.2 {}
T {against cascode-gate kicks} -1080 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -110 0 0 {name=RVC w=2u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm, 0.2 V of drain} -1100 -270 0 0 0.2 0.2 {}
T {room for MDP and MLP} -1100 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 0 0 0 {name=MVD l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 0 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -960 -60 0 0 {name=l70 lab=NB}
T {1/12 of MCP at} -1100 60 0 0 0.2 0.2 {}
T {1/12 of its current} -1100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1980 -120 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1980 -60 0 1 {name=l71 lab=VSS}
C {lab_wire.sym} 1860 -180 0 0 {name=l72 lab=VOP}
T {output wire} 2000 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2580 -120 0 0 {name=CWOM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2580 -60 0 1 {name=l73 lab=VSS}
C {lab_wire.sym} 2460 -180 0 0 {name=l74 lab=VOM}
T {output wire} 2600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -820 -130 0 0 {name=CVC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF holds VCAS} -790 -150 0 0 0.2 0.2 {}
T {through the output swings} -790 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1140 -200 0 1 {name=l75 lab=VIP}
C {lab_pin.sym} -1140 -160 0 1 {name=l76 lab=VIM}
C {lab_pin.sym} -1140 -120 0 1 {name=l77 lab=P1}
C {lab_pin.sym} -1140 -80 0 1 {name=l78 lab=P1H}
C {lab_pin.sym} -1140 -40 0 1 {name=l79 lab=VBN}
C {lab_pin.sym} -1140 0 0 1 {name=l80 lab=VBP}
C {lab_pin.sym} 2700 -260 0 0 {name=l81 lab=VOP}
C {iopin.sym} -1200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1200 -200 0 0 {name=p3 lab=VIP}
C {ipin.sym} -1200 -160 0 0 {name=p4 lab=VIM}
C {opin.sym} 2760 -260 0 0 {name=p5 lab=VOP}
C {opin.sym} 2760 -180 0 0 {name=p6 lab=VOM}
C {ipin.sym} -1200 -120 0 0 {name=p7 lab=P1}
C {ipin.sym} -1200 -80 0 0 {name=p8 lab=P1H}
C {ipin.sym} -1200 -40 0 0 {name=p9 lab=VBN}
C {ipin.sym} -1200 0 0 0 {name=p10 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 340 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 310 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -80 340 0 1 {name=l84 lab=VDD}
T {weak pull-up, P1BD rises} -300 250 0 0 0.2 0.2 {}
T {over about 1 ns, after P1H} -300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 460 0 1 {name=l85 lab=VSS}
T {fast pull-down, dummies} -300 520 0 0 0.2 0.2 {}
T {off as P1 starts} -300 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 400 0 0 {name=l86 lab=P1}
C {lab_pin.sym} -20 400 0 1 {name=l87 lab=P1BD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 280 0 0 {name=SDP l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 280 0 0 {name=l88 lab=P1BD}
C {lab_pin.sym} 160 280 0 1 {name=l89 lab=VSS}
T {dummy, 2.2u cancels SLP on its boosted} 20 320 0 0 0.2 0.2 {}
T {gate from ss_cold to ff_cold} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 280 0 1 {name=SDM l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 280 0 1 {name=l90 lab=P1BD}
C {lab_pin.sym} 1060 280 0 0 {name=l91 lab=VSS}
T {matched to SDP} 1100 320 0 0 0.2 0.2 {}
