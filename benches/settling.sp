BEDSA MDAC residue settling at gain 4
* ==============================================================================
* settling.sp   MDAC residue settling with the comparator load
* ==============================================================================
* Nine conversions from power-up with the coarse code N = 6, then the last
* residue phase is held for 40 ns so that its final value can be read. The
* controls come from the sequencer, and the comparators, ladder, bias and
* phase drivers are the converter's own. The drawn core's configuration runs
* this deck as its core_settling bench, on the core's extraction.

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_cmpbank.spice
.include $ROOT/spice/bedsa_drivers.spice
.include $ROOT/build/phases/bedsa_phases.spice

.param gain = 4
.param vddd = 1.2
.param vh   = 0.394
.csparam vh = {vh}
.param vind = {vh/gain}

* supplies and references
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

* input, 50 ohm source, near the top of the range
vinp   inp_s 0 {0.6 + vind/2}
rinp   inp_s vinp 50
vinn   inn_s 0 {0.6 - vind/2}
rinn   inn_s vinn 50

* controls from the sequencer, the clock held at the edge that ends the
* ninth Phi3
xphase c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 0
+ bedsa_phases gain={gain} code=6 vddd={vddd} hold_slot=180 hold_ns=40

* converter blocks around the MDAC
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

* The switched-capacitor nodes defeat the operating point, so the run starts
* from zero with the supplies on. The bias, the offset storage and the
* common-mode loop settle over the first seven conversions.
.options method=gear reltol=1e-4
.ic v(vcm_b)=0.6 v(vcm)=0.6
.tran 10p 220n uic

.control
save vop vom t6 t10
run
let vres = v(vop) - v(vom)
meas tran res_end   find vres at=179.95n
meas tran res_final find vres at=219.95n
let error_mv = 1e3*abs(res_end - res_final)
let final_mv = 1e3*res_final
* A dead or railed OTA settles perfectly to the wrong residue, so a final value
* more than 20 mV from Vh - 300 mV fails the row.
let expected_mv = 1e3*(vh - 0.3)
if abs(final_mv - expected_mv) gt 20
  let error_mv = 1000
end
echo "residue_error_mv = $&error_mv"
echo "residue_final_mv = $&final_mv"

* DAC reference at the end of Phi3 against its settled value
* The DAC puts T10 on one side and T6 on the other, so the residue sees only
* T10 - T6. The taps' common-mode shift is printed on its own.
meas tran t10_end   find v(t10) at=179.95n
meas tran t10_final find v(t10) at=219.95n
meas tran t6_end    find v(t6)  at=179.95n
meas tran t6_final  find v(t6)  at=219.95n
let tap_error_mv  = 1e3*abs((t10_end - t6_end) - (t10_final - t6_final))
let tap_common_mv = 1e3*abs((t10_end + t6_end)/2 - (t10_final + t6_final)/2)
echo "tap_error_mv = $&tap_error_mv"
echo "tap_common_mv = $&tap_common_mv"
.endc
.end
