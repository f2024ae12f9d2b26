v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INM}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=STROBE}
C {opin.sym} -400 -200 0 0 {name=p6 lab=Q}
T {------------------------------------------------------------} -400 -570 0 0 0.3 0.3 {}
T {bedsa_latch.sch   strobed latch with set-reset hold} -400 -540 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -510 0 0 0.3 0.3 {}
T {OM falls when INP is above INM, and SET then sets Q.} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {clock tail: 4u for a fast first discharge} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 sig_type=std_logic lab=DM}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 440 130 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input 4u/0.3u: about 9 mV sigma at tt, divided by the preamp gain} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l9 sig_type=std_logic lab=DP}
C {lab_pin.sym} 720 100 0 0 {name=l10 sig_type=std_logic lab=INM}
C {lab_pin.sym} 760 130 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 760 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches M2} 680 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l13 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1040 100 0 0 {name=l14 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1080 130 0 0 {name=l15 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1080 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {regeneration, 0.2u for matching} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l17 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1360 100 0 0 {name=l18 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1400 130 0 0 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1400 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches M4} 1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l21 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1680 100 0 0 {name=l22 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1720 130 0 0 {name=l23 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1720 100 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {regeneration, 0.2u for matching} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l25 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 360 0 0 {name=l26 sig_type=std_logic lab=OM}
C {lab_pin.sym} 120 390 0 0 {name=l27 sig_type=std_logic lab=OP}
C {lab_pin.sym} 120 360 0 0 {name=l28 sig_type=std_logic lab=VDDD}
T {matches M6} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l29 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 360 0 0 {name=l30 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 440 390 0 0 {name=l31 sig_type=std_logic lab=OM}
C {lab_pin.sym} 440 360 0 0 {name=l32 sig_type=std_logic lab=VDDD}
T {reset, minimum load} 360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l33 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 360 0 0 {name=l34 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 760 390 0 0 {name=l35 sig_type=std_logic lab=OP}
C {lab_pin.sym} 760 360 0 0 {name=l36 sig_type=std_logic lab=VDDD}
T {reset} 680 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 330 0 0 {name=l37 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1040 360 0 0 {name=l38 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1080 390 0 0 {name=l39 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1080 360 0 0 {name=l40 sig_type=std_logic lab=VDDD}
T {inner reset clears the last decision} 1000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 360 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 330 0 0 {name=l41 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1360 360 0 0 {name=l42 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1400 390 0 0 {name=l43 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1400 360 0 0 {name=l44 sig_type=std_logic lab=VDDD}
T {inner reset} 1320 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l45 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1680 360 0 0 {name=l46 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1720 390 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 360 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {buffer: the same load on OM and OP in either state, no hysteresis} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 620 0 0 {name=l50 sig_type=std_logic lab=OM}
C {lab_pin.sym} 120 650 0 0 {name=l51 sig_type=std_logic lab=SET}
C {lab_pin.sym} 120 620 0 0 {name=l52 sig_type=std_logic lab=VDDD}
T {buffer} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 620 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l53 sig_type=std_logic lab=RST}
C {lab_pin.sym} 400 620 0 0 {name=l54 sig_type=std_logic lab=OP}
C {lab_pin.sym} 440 650 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 620 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {buffer, as M12} 360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 620 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 590 0 0 {name=l57 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 620 0 0 {name=l58 sig_type=std_logic lab=OP}
C {lab_pin.sym} 760 650 0 0 {name=l59 sig_type=std_logic lab=RST}
C {lab_pin.sym} 760 620 0 0 {name=l60 sig_type=std_logic lab=VDDD}
T {buffer} 680 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 620 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 590 0 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1040 620 0 0 {name=l62 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1080 650 0 0 {name=l63 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1080 620 0 0 {name=l64 sig_type=std_logic lab=VDDD}
T {set-reset NOR, series PMOS 2u} 1000 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 620 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l65 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1360 620 0 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1400 650 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 620 0 0 {name=l68 sig_type=std_logic lab=VDDD}
T {NOR} 1320 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 620 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 590 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1680 620 0 0 {name=l70 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1720 650 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 620 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {NOR, drives Q} 1640 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 880 0 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 910 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {NOR} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l77 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 400 880 0 0 {name=l78 sig_type=std_logic lab=SET}
C {lab_pin.sym} 440 910 0 0 {name=l79 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 880 0 0 {name=l80 sig_type=std_logic lab=VDDD}
T {second NOR, same sizes} 360 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 880 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 850 0 0 {name=l81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 720 880 0 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 910 0 0 {name=l83 sig_type=std_logic lab=QB}
C {lab_pin.sym} 760 880 0 0 {name=l84 sig_type=std_logic lab=VDDD}
T {NOR} 680 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 880 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1040 880 0 0 {name=l86 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1080 910 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 880 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NOR} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 880 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 850 0 0 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1360 880 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 910 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {NOR} 1320 930 0 0 0.2 0.2 {}
