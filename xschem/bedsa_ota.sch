v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bedsa_ota.sch   two-stage Miller OTA, auto-zeroed loads} -200 -300 0 0 0.4 0.4 {}
T {First-stage loads are cascoded NMOS whose gates are held on CHP and CHM. In P1 each load is} -200 -250 0 0 0.25 0.25 {}
T {diode-connected with the inputs on V03, so it stores the offset current of its side.} -200 -225 0 0 0.25 0.25 {}
T {CMC is reset to VREF in P1 while the MDAC holds the outputs at VCM, so CCMP and CCMM store VCM - VREF.} -200 -200 0 0 0.25 0.25 {}
T {SC2 shorts the cascode sources in P1, so the output reset sees no differential current.} -200 -175 0 0 0.25 0.25 {}
T {20 VBP units, 100 uA tail} 260 90 0 0 0.2 0.2 {}
T {6 um2 for matching, about 25 fF of gate on the summing node} 260 270 0 0 0.2 0.2 {}
T {matched to MIP, bulk on TAIL for headroom} 260 450 0 0 0.2 0.2 {}
T {cascode on VCAS, first-stage gain about 30} 260 630 0 0 0.2 0.2 {}
T {matched to MKP} 260 810 0 0 0.2 0.2 {}
T {density of MDP at 250 uA, so the P1 diode sets D1 where the second stage balances} 260 990 0 0 0.2 0.2 {}
T {matched to MLP} 260 1170 0 0 0.2 0.2 {}
T {P1H gate; R CH of 0.15 ns keeps the P1 diode loop, 0.25 ns at D1, stable} 260 1350 0 0 0.2 0.2 {}
T {matched to SLP} 780 90 0 0 0.2 0.2 {}
T {300 fF, the largest that keeps the P1 loop stable with SLP} 780 270 0 0 0.2 0.2 {}
T {matched to CHP} 780 450 0 0 0.2 0.2 {}
T {26 VBP units, 130 uA, range for the SLP charge after P1} 780 630 0 0 0.2 0.2 {}
T {senses CMC, W/L of MRP and MRM together} 780 810 0 0 0.2 0.2 {}
T {steers half of the CM tail into D1P at balance} 780 990 0 0 0.2 0.2 {}
T {matched to MRP} 780 1170 0 0 0.2 0.2 {}
T {four units, 20 uA into RVR} 780 1350 0 0 0.2 0.2 {}
T {10 kohm, VREF near 0.2 V, so SCM resets CMC at ss_cold} 1300 90 0 0 0.2 0.2 {}
T {600 fF holds VREF against the CMC reset} 1300 270 0 0 0.2 0.2 {}
T {CMC at 0.2 V, a plain P1 gate gives 0.9 V of drive at ss_cold} 1300 450 0 0 0.2 0.2 {}
T {40 fF Ccm, twice the gate of MCS} 1300 630 0 0 0.2 0.2 {}
T {matched to CCMP} 1300 810 0 0 0.2 0.2 {}
T {100 ohm at 0.2 V against 600 ohm of cascode sources} 1300 990 0 0 0.2 0.2 {}
T {gm2 near 3 mS at 250 uA for the second pole} 1300 1170 0 0 0.2 0.2 {}
T {matched to MDP} 1300 1350 0 0 0.2 0.2 {}
T {cascode lifts second-stage gain to PMOS ro} 1820 90 0 0 0.2 0.2 {}
T {matched to MCP} 1820 270 0 0 0.2 0.2 {}
T {5x MPL, 250 uA output current} 1820 450 0 0 0.2 0.2 {}
T {matched to MOP} 1820 630 0 0 0.2 0.2 {}
T {10 VBN units, 50 uA into MPL} 1820 810 0 0 0.2 0.2 {}
T {local diode, keeps output kicks off VBP} 1820 990 0 0 0.2 0.2 {}
T {1 pF to VDD, 1.5 ns with the diode} 1820 1170 0 0 0.2 0.2 {}
T {800 ohm moves the Miller zero into the left half plane} 1820 1350 0 0 0.2 0.2 {}
T {matched to RZP} 2340 90 0 0 0.2 0.2 {}
T {110 fF Miller cap: GBW for a 1.35 ns residue time constant at ss} 2340 270 0 0 0.2 0.2 {}
T {matched to CCP} 2340 450 0 0 0.2 0.2 {}
T {four units, 20 uA: stiff against cascode-gate kicks} 2340 630 0 0 0.2 0.2 {}
T {10 kohm, 0.2 V of drain room for MDP and MLP} 2340 810 0 0 0.2 0.2 {}
T {1/12 of MCP at 1/12 of its current} 2340 990 0 0 0.2 0.2 {}
T {output wire} 2340 1170 0 0 0.2 0.2 {}
T {output wire} 2340 1350 0 0 0.2 0.2 {}
T {first-stage wire} 2860 90 0 0 0.2 0.2 {}
T {first-stage wire} 2860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MT l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MIP l=0.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l5 lab=D1P}
C {lab_pin.sym} 180 280 0 1 {name=l6 lab=VIP}
C {lab_pin.sym} 220 250 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 280 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MIM l=0.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l9 lab=D1M}
C {lab_pin.sym} 180 460 0 1 {name=l10 lab=VIM}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 460 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MKP l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l13 lab=D1P}
C {lab_pin.sym} 180 640 0 1 {name=l14 lab=VCAS}
C {lab_pin.sym} 220 670 0 0 {name=l15 lab=NP}
C {lab_pin.sym} 220 640 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MKM l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l17 lab=D1M}
C {lab_pin.sym} 180 820 0 1 {name=l18 lab=VCAS}
C {lab_pin.sym} 220 850 0 0 {name=l19 lab=NM}
C {lab_pin.sym} 220 820 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MLP l=0.2u w=9.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l21 lab=NP}
C {lab_pin.sym} 180 1000 0 1 {name=l22 lab=GP}
C {lab_pin.sym} 220 1030 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=MLM l=0.2u w=9.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=l25 lab=NM}
C {lab_pin.sym} 180 1180 0 1 {name=l26 lab=GM}
C {lab_pin.sym} 220 1210 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 1180 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=SLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l29 lab=GP}
C {lab_pin.sym} 180 1360 0 1 {name=l30 lab=P1H}
C {lab_pin.sym} 220 1390 0 0 {name=l31 lab=D1P}
C {lab_pin.sym} 220 1360 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=SLM l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l33 lab=GM}
C {lab_pin.sym} 700 100 0 1 {name=l34 lab=P1H}
C {lab_pin.sym} 740 130 0 0 {name=l35 lab=D1M}
C {lab_pin.sym} 740 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 280 0 0 {name=CHP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l37 lab=GP}
C {lab_pin.sym} 720 310 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 460 0 0 {name=CHM model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l39 lab=GM}
C {lab_pin.sym} 720 490 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=MTC l=1u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l41 lab=TC}
C {lab_pin.sym} 700 640 0 1 {name=l42 lab=VBP}
C {lab_pin.sym} 740 610 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 740 640 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 820 0 0 {name=MCS l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 700 820 0 1 {name=l46 lab=CMC}
C {lab_pin.sym} 740 790 0 0 {name=l47 lab=TC}
C {lab_pin.sym} 740 820 0 0 {name=l48 lab=TC}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MRP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=l49 lab=D1P}
C {lab_pin.sym} 700 1000 0 1 {name=l50 lab=VREF}
C {lab_pin.sym} 740 970 0 0 {name=l51 lab=TC}
C {lab_pin.sym} 740 1000 0 0 {name=l52 lab=TC}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1180 0 0 {name=MRM l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1210 0 0 {name=l53 lab=D1M}
C {lab_pin.sym} 700 1180 0 1 {name=l54 lab=VREF}
C {lab_pin.sym} 740 1150 0 0 {name=l55 lab=TC}
C {lab_pin.sym} 740 1180 0 0 {name=l56 lab=TC}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1360 0 0 {name=MVR l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l57 lab=VREF}
C {lab_pin.sym} 700 1360 0 1 {name=l58 lab=VBP}
C {lab_pin.sym} 740 1330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 740 1360 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=RVR w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 1240 130 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 280 0 0 {name=CVR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 250 0 1 {name=l63 lab=VREF}
C {lab_pin.sym} 1240 310 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 460 0 0 {name=SCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l65 lab=CMC}
C {lab_pin.sym} 1220 460 0 1 {name=l66 lab=P1}
C {lab_pin.sym} 1260 490 0 0 {name=l67 lab=VREF}
C {lab_pin.sym} 1260 460 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 640 0 0 {name=CCMP model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 610 0 1 {name=l69 lab=CMC}
C {lab_pin.sym} 1240 670 0 1 {name=l70 lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 1240 820 0 0 {name=CCMM model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 790 0 1 {name=l71 lab=CMC}
C {lab_pin.sym} 1240 850 0 1 {name=l72 lab=VOM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=SC2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l73 lab=C2P}
C {lab_pin.sym} 1220 1000 0 1 {name=l74 lab=P1}
C {lab_pin.sym} 1260 1030 0 0 {name=l75 lab=C2M}
C {lab_pin.sym} 1260 1000 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1180 0 0 {name=MDP l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1150 0 0 {name=l77 lab=C2P}
C {lab_pin.sym} 1220 1180 0 1 {name=l78 lab=D1P}
C {lab_pin.sym} 1260 1210 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1260 1180 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1360 0 0 {name=MDM l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 0 {name=l81 lab=C2M}
C {lab_pin.sym} 1220 1360 0 1 {name=l82 lab=D1M}
C {lab_pin.sym} 1260 1390 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1260 1360 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=MCP l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 0 {name=l85 lab=VOP}
C {lab_pin.sym} 1740 100 0 1 {name=l86 lab=VCAS}
C {lab_pin.sym} 1780 130 0 0 {name=l87 lab=C2P}
C {lab_pin.sym} 1780 100 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 280 0 0 {name=MCM l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l89 lab=VOM}
C {lab_pin.sym} 1740 280 0 1 {name=l90 lab=VCAS}
C {lab_pin.sym} 1780 310 0 0 {name=l91 lab=C2M}
C {lab_pin.sym} 1780 280 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 460 0 0 {name=MOP l=0.5u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l93 lab=VOP}
C {lab_pin.sym} 1740 460 0 1 {name=l94 lab=VBPL}
C {lab_pin.sym} 1780 430 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1780 460 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 640 0 0 {name=MOM l=0.5u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 670 0 0 {name=l97 lab=VOM}
C {lab_pin.sym} 1740 640 0 1 {name=l98 lab=VBPL}
C {lab_pin.sym} 1780 610 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 820 0 0 {name=MNL l=1u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 790 0 0 {name=l101 lab=VBPL}
C {lab_pin.sym} 1740 820 0 1 {name=l102 lab=VBN}
C {lab_pin.sym} 1780 850 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1780 820 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=MPL l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 0 {name=l105 lab=VBPL}
C {lab_pin.sym} 1740 1000 0 1 {name=l106 lab=VBPL}
C {lab_pin.sym} 1780 970 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1760 1180 0 0 {name=CPL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1150 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1760 1210 0 1 {name=l110 lab=VBPL}
C {sg13g2_pr/rppd.sym} 1760 1360 0 0 {name=RZP w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1330 0 1 {name=l111 lab=D1P}
C {lab_pin.sym} 1760 1390 0 1 {name=l112 lab=ZP}
C {sg13g2_pr/rppd.sym} 2280 100 0 0 {name=RZM w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 70 0 1 {name=l113 lab=D1M}
C {lab_pin.sym} 2280 130 0 1 {name=l114 lab=ZM}
C {sg13g2_pr/cap_cmim.sym} 2280 280 0 0 {name=CCP model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 250 0 1 {name=l115 lab=ZP}
C {lab_pin.sym} 2280 310 0 1 {name=l116 lab=VOP}
C {sg13g2_pr/cap_cmim.sym} 2280 460 0 0 {name=CCM model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 430 0 1 {name=l117 lab=ZM}
C {lab_pin.sym} 2280 490 0 1 {name=l118 lab=VOM}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 640 0 0 {name=MVC l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 670 0 0 {name=l119 lab=VCAS}
C {lab_pin.sym} 2260 640 0 1 {name=l120 lab=VBP}
C {lab_pin.sym} 2300 610 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2300 640 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/rppd.sym} 2280 820 0 0 {name=RVC w=2u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 790 0 1 {name=l123 lab=VCAS}
C {lab_pin.sym} 2280 850 0 1 {name=l124 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1000 0 0 {name=MVD l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l125 lab=NB}
C {lab_pin.sym} 2260 1000 0 1 {name=l126 lab=NB}
C {lab_pin.sym} 2300 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2300 1000 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 1180 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 1150 0 1 {name=l129 lab=VOP}
C {lab_pin.sym} 2280 1210 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2280 1360 0 0 {name=CWOM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 1330 0 1 {name=l131 lab=VOM}
C {lab_pin.sym} 2280 1390 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 100 0 0 {name=CWDP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l133 lab=D1P}
C {lab_pin.sym} 2800 130 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 280 0 0 {name=CWDM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 250 0 1 {name=l135 lab=D1M}
C {lab_pin.sym} 2800 310 0 1 {name=l136 lab=VSS}
C {iopin.sym} -180 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -180 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -180 -40 0 0 {name=p3 lab=VIP}
C {ipin.sym} -180 -10 0 0 {name=p4 lab=VIM}
C {opin.sym} -180 20 0 0 {name=p5 lab=VOP}
C {opin.sym} -180 50 0 0 {name=p6 lab=VOM}
C {ipin.sym} -180 80 0 0 {name=p7 lab=P1}
C {ipin.sym} -180 110 0 0 {name=p8 lab=P1H}
C {ipin.sym} -180 140 0 0 {name=p9 lab=VBN}
C {ipin.sym} -180 170 0 0 {name=p10 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 2800 640 0 0 {name=CVC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 610 0 1 {name=l200 lab=VCAS}
C {lab_pin.sym} 2800 670 0 1 {name=l201 lab=VSS}
T {1 pF holds VCAS through the output swings} 2860 630 0 0 0.2 0.2 {}
