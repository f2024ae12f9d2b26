v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -240 -570 0 0 0.3 0.3 {}
T {bedsa_latch.sch   strobed latch with set-reset hold} -240 -540 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -240 -510 0 0 0.3 0.3 {}
T {OM falls when INP is above INM, and SET then sets Q.} -240 -480 0 0 0.3 0.3 {}
N -240 -300 2440 -300 {lab=VDDD}
N -240 500 2440 500 {lab=VSS}
N -240 160 280 160 {lab=INP}
N -240 -40 -200 -40 {lab=INM}
N -240 300 410 300 {lab=STROBE}
N 2380 -20 2440 -20 {lab=Q}
N -100 -230 -100 -300 {lab=VDDD}
N 180 -230 180 -300 {lab=VDDD}
N 320 -230 320 -300 {lab=VDDD}
N 580 -230 580 -300 {lab=VDDD}
N 720 -230 720 -300 {lab=VDDD}
N 1000 -230 1000 -300 {lab=VDDD}
N 1260 -130 1260 -300 {lab=VDDD}
N 1580 -130 1580 -300 {lab=VDDD}
N 1780 -230 1780 -300 {lab=VDDD}
N 2140 -230 2140 -300 {lab=VDDD}
N 450 330 450 500 {lab=VSS}
N 1260 90 1260 500 {lab=VSS}
N 1580 90 1580 500 {lab=VSS}
N 1780 190 1780 500 {lab=VSS}
N 1980 190 1980 500 {lab=VSS}
N 2140 190 2140 500 {lab=VSS}
N 2340 190 2340 500 {lab=VSS}
N 320 -170 320 -30 {lab=OM}
N 580 -170 580 -30 {lab=OP}
N 360 -200 400 -200 {lab=OP}
N 360 0 400 0 {lab=OP}
N 400 -200 400 0 {lab=OP}
N 400 -100 580 -100 {lab=OP}
N 540 -200 500 -200 {lab=OM}
N 540 0 500 0 {lab=OM}
N 500 -200 500 0 {lab=OM}
N 500 -80 320 -80 {lab=OM}
N 180 -170 180 -140 {lab=OM}
N 180 -140 320 -140 {lab=OM}
N 720 -170 720 -140 {lab=OP}
N 720 -140 580 -140 {lab=OP}
N 320 30 320 130 {lab=DM}
N 580 30 580 130 {lab=DP}
N -100 -170 -100 80 {lab=DM}
N -100 80 320 80 {lab=DM}
N 1000 -170 1000 80 {lab=DP}
N 1000 80 580 80 {lab=DP}
N 320 190 320 240 {lab=TAIL}
N 580 190 580 240 {lab=TAIL}
N 320 240 580 240 {lab=TAIL}
N 450 240 450 270 {lab=TAIL}
N 620 160 660 160 {lab=INM}
N -140 -200 -180 -200 {lab=STROBE}
N 140 -200 100 -200 {lab=STROBE}
N 760 -200 800 -200 {lab=STROBE}
N 1040 -200 1080 -200 {lab=STROBE}
N 1220 -100 1200 -100 {lab=OM}
N 1200 -100 1200 60 {lab=OM}
N 1200 60 1220 60 {lab=OM}
N 1200 -20 1160 -20 {lab=OM}
N 1260 -70 1260 30 {lab=SET}
N 1260 -20 1320 -20 {lab=SET}
N 1540 -100 1520 -100 {lab=OP}
N 1520 -100 1520 60 {lab=OP}
N 1520 60 1540 60 {lab=OP}
N 1520 -20 1460 -20 {lab=OP}
N 1580 -70 1580 30 {lab=RST}
N 1580 -20 1700 -20 {lab=RST}
N 1740 -200 1700 -200 {lab=RST}
N 1700 -200 1700 160 {lab=RST}
N 1700 160 1740 160 {lab=RST}
N 1780 -170 1780 -90 {lab=N1}
N 1780 -30 1780 130 {lab=Q}
N 1780 100 1980 100 {lab=Q}
N 1980 100 1980 130 {lab=Q}
N 1820 -60 1860 -60 {lab=QB}
N 1940 160 1900 160 {lab=QB}
N 2100 -200 2060 -200 {lab=SET}
N 2060 -200 2060 160 {lab=SET}
N 2060 160 2100 160 {lab=SET}
N 2060 -20 2020 -20 {lab=SET}
N 2140 -170 2140 -90 {lab=N2}
N 2140 -30 2140 130 {lab=QB}
N 2140 100 2340 100 {lab=QB}
N 2340 100 2340 130 {lab=QB}
N 2180 -60 2220 -60 {lab=Q}
N 2300 160 2260 160 {lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 240 0 0 {name=l2 sig_type=std_logic lab=TAIL}
T {clock tail: 4u for a fast first discharge} 500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 60 0 0 {name=l4 sig_type=std_logic lab=DM}
T {input 4u/0.3u: about 9 mV sigma at tt,} -20 190 0 0 0.2 0.2 {}
T {divided by the preamp gain} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 1 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 160 0 1 {name=l6 sig_type=std_logic lab=INM}
C {lab_wire.sym} 580 60 0 1 {name=l7 sig_type=std_logic lab=DP}
T {matches M2} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {regeneration, 0.2u for matching} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {matches M4} 680 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 1 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 320 -40 0 0 {name=l11 sig_type=std_logic lab=OM}
T {regeneration, 0.2u for matching} 220 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 580 -40 0 1 {name=l13 sig_type=std_logic lab=OP}
T {matches M6} 600 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l14 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 180 -200 0 1 {name=l15 sig_type=std_logic lab=VDDD}
T {reset, minimum load} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -200 0 1 {name=l16 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 720 -200 0 0 {name=l17 sig_type=std_logic lab=VDDD}
T {reset} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 0 {name=l18 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} -100 -200 0 1 {name=l19 sig_type=std_logic lab=VDDD}
T {inner reset clears} -80 -280 0 0 0.2 0.2 {}
T {the last decision} -80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 1 {name=l20 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1000 -200 0 0 {name=l21 sig_type=std_logic lab=VDDD}
T {inner reset} 1020 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -20 0 0 {name=l23 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1320 -20 0 1 {name=l24 sig_type=std_logic lab=SET}
T {buffer: the same load on OM and OP} 1160 140 0 0 0.2 0.2 {}
T {in either state, no hysteresis} 1160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 1 {name=l25 sig_type=std_logic lab=VDDD}
T {buffer} 1280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -20 0 0 {name=l27 sig_type=std_logic lab=OP}
C {lab_wire.sym} 1660 -20 0 0 {name=l28 sig_type=std_logic lab=RST}
T {buffer, as M12} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 1 {name=l29 sig_type=std_logic lab=VDDD}
T {buffer} 1600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 1 {name=l30 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 1780 -130 0 0 {name=l31 sig_type=std_logic lab=N1}
T {set-reset NOR, series PMOS 2u} 1800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 1 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -60 0 0 {name=l32 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1860 -60 0 1 {name=l33 sig_type=std_logic lab=QB}
T {NOR} 1820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 160 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 160 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1880 100 0 0 {name=l35 sig_type=std_logic lab=Q}
T {NOR, drives Q} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 160 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 160 0 0 {name=l36 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 160 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {NOR} 1940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -200 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 -20 0 0 {name=l39 sig_type=std_logic lab=SET}
C {lab_wire.sym} 2140 -130 0 0 {name=l40 sig_type=std_logic lab=N2}
T {second NOR, same sizes} 2160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -60 0 1 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -60 0 0 {name=l41 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2220 -60 0 1 {name=l42 sig_type=std_logic lab=Q}
T {NOR} 2180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 160 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 160 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2240 100 0 0 {name=l44 sig_type=std_logic lab=QB}
T {NOR} 2100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 160 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 160 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2340 160 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {NOR} 2300 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -40 0 1 {name=l47 sig_type=std_logic lab=INM}
C {lab_pin.sym} 2380 -20 0 0 {name=l48 sig_type=std_logic lab=Q}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=VDDD}
C {iopin.sym} -240 500 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 160 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 -40 0 0 {name=p4 lab=INM}
C {ipin.sym} -240 300 0 0 {name=p5 lab=STROBE}
C {opin.sym} 2440 -20 0 0 {name=p6 lab=Q}
