BEDSA MDAC zero-input residue at gain 4
* ==============================================================================
* residue_offset.sp   zero-input residue offset at gain 4
* ==============================================================================

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_cmpbank.spice
.include $ROOT/spice/bedsa_drivers.spice
.include $ROOT/build/phases/bedsa_phases.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    vdd_s   0  {vdd}
rvdd   vdd_s   vdd  0.5
vddd   vddd_s  0  {vddd}
rvddd  vddd_s  vddd 0.5
vrefp  vrefp_s 0  0.8
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0  0.4
rrefn  vrefn_s vrefn 10
vcm    vcm_s   0  0.6
rcm    vcm_s   vcm_b 10
ccm    vcm_b   0  1n
rcmb   vcm_b   vcm  0.1

* ------------------------------------------------------------------------------
* Zero differential input, 50 ohm sources
* ------------------------------------------------------------------------------
vinp   inp_s 0 0.6
rinp   inp_s vinp 50
vinn   inn_s 0 0.6
rinn   inn_s vinn 50

* ------------------------------------------------------------------------------
* Phase controls from the sequencer
* ------------------------------------------------------------------------------
* Gain 4 and coarse code 3, whose DAC step is zero.
xphase c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 0
+ bedsa_phases gain=4 code=3 vddd={vddd}

* ------------------------------------------------------------------------------
* Converter blocks around the MDAC
* ------------------------------------------------------------------------------
xbias    vdd 0 vbn vbp v03 bedsa_bias
xladder  vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder
xdrv  vddd 0
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ p1e p1eb p1 p1b ina inab in2 in2b in4 in4b vcma vcmab vcm2 vcm2b vcm4 vcm4b
+ ts2 ts2b ts4 ts4b th2 th2b th4 th4b d4h d4hb d4l d4lb d2h d2hb d2l d2lb d1h d1hb d1l d1lb
+ d1b d1bb trk trkb azc azcb azf azfb az azb strobe strobeb
+ bedsa_drivers
xmdac  vdd 0 vinp vinn vcm v03 t6 t10 vbn vbp vop vom
+ p1e p1 p1b ina inab in2 in2b in4 in4b vcma vcmab vcm2 vcm2b vcm4 vcm4b
+ ts2 ts4 th2 th4 d4h d4hb d4l d4lb d2h d2hb d2l d2lb d1h d1hb d1l d1lb d1b d1bb
+ bedsa_mdac
xcmp  vdd vddd 0 vcm vop vom t3 t5 t6 t7 t8 t9 t10 t11 t13 vbn vbp
+ trk trkb azc azcb azf azfb az azb strobe strobeb
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ bedsa_cmpbank

* latch outputs, one logic input each
cq1  q1  0 2f
cq2  q2  0 2f
cq3  q3  0 2f
cq4  q4  0 2f
cq5  q5  0 2f
cq6  q6  0 2f
cq7  q7  0 2f
cq8  q8  0 2f
cq9  q9  0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

* The summing, CMFB and hold nodes have no DC path. rshunt gives each one, so
* the operating point solves without a transient, and every such node is reset
* in the first Phi1. At 100 Gohm it moves a summing node by under 1 uV in a
* conversion.
.options method=gear reltol=1e-4 rshunt=1e11
.tran 20p 80n 0 50p

.control
save vop vom vcm
run

* residue of the fourth conversion, just before P1
* A failed measure keeps the value below, which fails the row.
let vop_end = 10
let vom_end = -10
let vcm_end = 0
meas tran vop_end find v(vop) at=79.8n
meas tran vom_end find v(vom) at=79.8n
meas tran vcm_end find v(vcm) at=79.8n
let residue_offset_mv = 1e3 * (vop_end - vom_end)
let residue_cm_mv     = 1e3 * ((vop_end + vom_end) / 2 - vcm_end)
echo "residue_offset_mv = $&residue_offset_mv"
echo "residue_cm_mv = $&residue_cm_mv"
.endc
.end
