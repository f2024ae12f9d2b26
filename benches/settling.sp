BEDSA MDAC residue settling at gain 4
* ==============================================================================
* settling.sp   MDAC residue settling with the comparator load
* ==============================================================================
* Two conversions with the coarse code N = 6 from the bench, then the
* second residue phase is held for 40 ns so that its final value can be read.
* The comparators, ladder, bias and phase drivers are the converter's own.

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_cmpbank.spice
.include $ROOT/spice/bedsa_drivers.spice

.param gain = 4
.param vddd = 1.2
.param h    = {vddd}
.param s2   = {min(1, floor(gain/2))}
.param s4   = {floor(gain/4)}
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

* controls, 50 ps edges, in the slots of the conversion timing
vc0  c0_s  0 pwl(0 {h} 3n {h} 3.05n 0 20n 0 20.05n {h} 23n {h} 23.05n 0)
vc1  c1_s  0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0)
vc2  c2_s  0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0)
vc3  c3_s  0 pwl(0 {h*s2} 4n {h*s2} 4.05n 0 20n 0 20.05n {h*s2} 24n {h*s2} 24.05n 0)
vc4  c4_s  0 pwl(0 {h*s4} 4n {h*s4} 4.05n 0 20n 0 20.05n {h*s4} 24n {h*s4} 24.05n 0)
vc5  c5_s  0 pwl(0 0 4n 0 4.05n {h} 12n {h} 12.05n 0 24n 0 24.05n {h} 32n {h} 32.05n 0)
vc6  c6_s  0 pwl(0 {h*(1-s2)} 4n {h*(1-s2)} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {h*(1-s2)} 24n {h*(1-s2)} 24.05n {h} 32n {h} 32.05n 0)
vc7  c7_s  0 pwl(0 {h*(1-s4)} 4n {h*(1-s4)} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {h*(1-s4)} 24n {h*(1-s4)} 24.05n {h} 32n {h} 32.05n 0)
vc8  c8_s  0 pwl(0 {h*s2} 12n {h*s2} 12.05n {h} 20n {h} 20.05n {h*s2} 32n {h*s2} 32.05n {h})
vc9  c9_s  0 pwl(0 {h*s4} 12n {h*s4} 12.05n {h} 20n {h} 20.05n {h*s4} 32n {h*s4} 32.05n {h})
vc10 c10_s 0 pwl(0 {h*(1-s2)} 12n {h*(1-s2)} 12.05n 0 20n 0 20.05n {h*(1-s2)} 32n {h*(1-s2)} 32.05n 0)
vc11 c11_s 0 pwl(0 {h*(1-s4)} 12n {h*(1-s4)} 12.05n 0 20n 0 20.05n {h*(1-s4)} 32n {h*(1-s4)} 32.05n 0)
vc12 c12_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h})
vc13 c13_s 0 0
vc14 c14_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h})
vc15 c15_s 0 0
vc16 c16_s 0 0
vc17 c17_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h})
vc18 c18_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h})
vc19 c19_s 0 pwl(0 0 4n 0 4.05n {h} 9n {h} 9.05n 0 12n 0 12.05n {h} 20n {h} 20.05n 0
+                24n 0 24.05n {h} 29n {h} 29.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0)
vc20 c20_s 0 pwl(0 0 1n 0 1.05n {h} 4n {h} 4.05n 0 21n 0 21.05n {h} 24n {h} 24.05n 0
+                41n 0 41.05n {h} 44n {h} 44.05n 0)
vc21 c21_s 0 pwl(0 0 10n 0 10.05n {h} 12n {h} 12.05n 0 30n 0 30.05n {h} 32n {h} 32.05n 0)
vc22 c22_s 0 pwl(0 0 1n 0 1.05n {h} 4n {h} 4.05n 0 10n 0 10.05n {h} 12n {h} 12.05n 0
+                21n 0 21.05n {h} 24n {h} 24.05n 0 30n 0 30.05n {h} 32n {h} 32.05n 0
+                41n 0 41.05n {h} 44n {h} 44.05n 0)
vc23 c23_s 0 pwl(0 0 9n 0 9.05n {h} 10n {h} 10.05n 0 20n 0 20.05n {h} 21n {h} 21.05n 0
+                29n 0 29.05n {h} 30n {h} 30.05n 0 40n 0 40.05n {h} 41n {h} 41.05n 0)
rc0  c0_s  c0  50
rc1  c1_s  c1  50
rc2  c2_s  c2  50
rc3  c3_s  c3  50
rc4  c4_s  c4  50
rc5  c5_s  c5  50
rc6  c6_s  c6  50
rc7  c7_s  c7  50
rc8  c8_s  c8  50
rc9  c9_s  c9  50
rc10 c10_s c10 50
rc11 c11_s c11 50
rc12 c12_s c12 50
rc13 c13_s c13 50
rc14 c14_s c14 50
rc15 c15_s c15 50
rc16 c16_s c16 50
rc17 c17_s c17 50
rc18 c18_s c18 50
rc19 c19_s c19 50
rc20 c20_s c20 50
rc21 c21_s c21 50
rc22 c22_s c22 50
rc23 c23_s c23 50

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

.options method=gear reltol=1e-4
.tran 10p 80n

.control
* the floating switched-capacitor nodes defeat gmin and source stepping, so the
* operating point comes from a transient with 1 ns steps over 1 us
optran 1 1 1 1n 1u 0
save vop vom t6 t10
run
let vres = v(vop) - v(vom)
meas tran res_end   find vres at=39.95n
meas tran res_final find vres at=79.95n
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

* DAC taps at the end of Phi3 against their settled values
meas tran t10_end   find v(t10) at=39.95n
meas tran t10_final find v(t10) at=79.95n
meas tran t6_end    find v(t6)  at=39.95n
meas tran t6_final  find v(t6)  at=79.95n
let tap10_mv = 1e3*abs(t10_end - t10_final)
let tap6_mv  = 1e3*abs(t6_end - t6_final)
let tap_error_mv = tap10_mv
if tap6_mv > tap10_mv
  let tap_error_mv = tap6_mv
end
echo "tap_error_mv = $&tap_error_mv"
.endc
.end
