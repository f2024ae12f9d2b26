v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------} -100 -620 0 0 0.3 0.3 {}
T {bedsa_boost.sch   fixed-level gate booster for one switch line} -100 -590 0 0 0.3 0.3 {}
T {------------------------------------------------------------------} -100 -560 0 0 0.3 0.3 {}
T {OUT high = (VDD + VCM) x CB / (CB + line), so the line load sets the level.
Designed for 20 to 60 fF of line load a booster: VDD + 0.45 V at 20 fF, 0.35 V at 40 fF and 0.27 V at 60 fF (ss_cold).
Below 20 fF the level passes VDD + 0.475 V. Heavier lines take repeated instances in parallel.} -100 -520 0 0 0.25 0.25 {}
T {Charge comes from VDD (CB top) and VCM (CB bottom) only.} -100 -440 0 0 0.25 0.25 {}

N -100 -400 1000 -400 {lab=VDD}
N -100 400 1000 400 {lab=VSS}

N -100 -50 -60 -50 {lab=IN}
N -60 -250 -60 -50 {lab=IN}
N -60 -50 -60 150 {lab=IN}
N -60 -250 -20 -250 {lab=IN}
N -60 150 -20 150 {lab=IN}
N 20 -400 20 -280 {lab=VDD}
N 20 -220 20 60 {lab=INBD}
N 20 60 20 120 {lab=INBD}
N 20 180 20 400 {lab=VSS}
N 20 60 100 60 {lab=INBD}
N 100 60 290 60 {lab=INBD}
N 290 60 290 250 {lab=INBD}
N 290 250 320 250 {lab=INBD}
N 100 60 100 90 {lab=INBD}
N 100 150 100 400 {lab=VSS}

N 220 280 220 400 {lab=VSS}
N 220 220 220 150 {lab=BOT}
N 360 280 360 400 {lab=VSS}
N 360 220 360 150 {lab=BOT}
N 220 150 360 150 {lab=BOT}
N 360 150 500 150 {lab=BOT}
N 500 150 620 150 {lab=BOT}
N 620 150 720 150 {lab=BOT}

N 500 30 500 150 {lab=BOT}
N 500 -30 500 -150 {lab=TOP}
N 500 -400 500 -280 {lab=VDD}
N 500 -220 500 -150 {lab=TOP}
N 500 -150 760 -150 {lab=TOP}
N 760 -150 760 -130 {lab=TOP}

N 620 -400 620 -280 {lab=VDD}
N 620 -220 620 -100 {lab=Y}
N 620 30 620 -100 {lab=Y}
N 620 -100 680 -100 {lab=Y}
N 680 -100 720 -100 {lab=Y}
N 680 -100 680 -70 {lab=Y}
N 620 90 620 150 {lab=BOT}

N 720 120 720 150 {lab=BOT}
N 720 60 800 60 {lab=VCM}

N 760 -70 760 0 {lab=OUT}
N 760 0 880 0 {lab=OUT}
N 880 0 1000 0 {lab=OUT}
N 880 0 880 120 {lab=OUT}
N 880 180 880 210 {lab=MID}
N 880 210 880 240 {lab=MID}
N 880 300 880 400 {lab=VSS}

C {lab_pin.sym} 760 -150 2 1 {name=l20 lab=TOP}
C {lab_pin.sym} 220 150 0 0 {name=l21 lab=BOT}
C {lab_pin.sym} 290 60 2 1 {name=l22 lab=INBD}
C {lab_pin.sym} 720 -100 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 880 210 2 1 {name=l24 lab=MID}
C {ipin.sym} -100 -50 0 0 {name=p1 lab=IN}
C {ipin.sym} -100 300 0 0 {name=p2 lab=INB}
C {opin.sym} 1000 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} 800 60 0 0 {name=p4 lab=VCM}
C {iopin.sym} -100 -400 2 0 {name=p5 lab=VDD}
C {iopin.sym} -100 400 2 0 {name=p6 lab=VSS}

T {Inverted IN, slow to fall} -160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 2 1 {name=l2 lab=VDD}
T {Minimum inverter: little of the IN edge reaches INBD} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 2 1 {name=l3 lab=VSS}
T {Minimum device into CD: INBD falls over 0.1 to 0.4 ns} 40 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l4 lab=INB}
C {lab_pin.sym} 220 250 2 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 250 0 0 {name=MN1D l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 250 2 1 {name=l6 lab=VSS}
T {CB bottom to ground while off. MN1 (2u) leads at turn-off,
MN1D (8u, since 3u let BOT kick 0.14 V below ground at ff_cold) lags at turn-on and takes the kick when CB meets the line.} 180 300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CB model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {13u x 13u, about 260 fF: VDD + 0.45 V at 20 fF, ss_cold} 520 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 -250 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -250 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 500 -250 2 1 {name=l8 lab=TOP}
T {1u: CB top back to VDD in the 12 ns off time.
Gate on OUT, well on TOP, so it stays off above VDD} 280 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 620 -250 2 1 {name=l10 lab=VDD}
T {MP2 held off} 640 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 620 60 2 1 {name=l12 lab=VSS}
T {1u: MP2 gate follows the CB bottom} 420 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -100 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -100 2 1 {name=l13 lab=TOP}
T {4u: line past 1.3 V 0.5 ns after IN at ss_cold, 40 fF} 780 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 90 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 720 90 2 1 {name=l15 lab=VSS}
T {3u: lifts the CB bottom to VCM, gate on the boosted line} 640 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 860 150 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 150 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 880 150 2 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 270 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 880 270 2 1 {name=l19 lab=VSS}
T {1u pair: line to ground in 0.2 ns.
MN2 gate at VDD keeps MN3 below VDD} 900 200 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 100 120 0 0 {name=CD model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {15 fF: sets the INBD fall, and divides down edge coupling} 120 90 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 680 -40 0 0 {name=CY model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -10 2 1 {name=l25 lab=VSS}
T {6 fF: keeps the IN edge coupled into Y under 60 mV} 700 -60 0 0 0.2 0.2 {}
