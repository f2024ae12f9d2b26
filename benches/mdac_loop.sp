BEDSA MDAC loop margins at gain 1
* ==============================================================================
* mdac_loop.sp   MDAC differential and common-mode loop margins
* ==============================================================================
* The MDAC holds floating summing and CMFB nodes, so no valid .op exists for an
* AC run. Both margins come from small steps in a settled transient instead and
* are converted to phase margin through the overshoot of a second-order loop.
* A zero or a third pole in the real loop makes this estimate low, never high.
*
* Differential: conversions 3 and 4 sample +delta and -delta. Their Phi2 outputs,
* taken one conversion apart, differ by the closed-loop step at beta 0.45 alone,
* because everything common to both conversions (switch charge, reset recovery)
* cancels in the difference.
* Common mode: Phi2 of conversion 5 is held, and an equal 2 uA current step
* into both outputs disturbs only the common mode. The output common mode
* follows the closed-loop step response of the CM loop, read against its final
* shift.
* A loop without overshoot prints 75 deg, the second-order value at 0.01%.

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_cmpbank.spice
.include $ROOT/spice/bedsa_drivers.spice

.param gain  = 1
.param vddd  = 1.2
.param h     = {vddd}
.param h2    = {gain >= 2 ? vddd : 0}
.param l2    = {gain >= 2 ? 0 : vddd}
.param h4    = {gain >= 4 ? vddd : 0}
.param l4    = {gain >= 4 ? 0 : vddd}
.param delta = {0.01 / gain}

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
* Input, +delta in conversion 3 and -delta in conversion 4, 50 ohm source
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0.6 55n 0.6 56n {0.6 + delta/2} 75n {0.6 + delta/2} 76n {0.6 - delta/2}
+                  95n {0.6 - delta/2} 96n 0.6)
rinp   inp_s vinp 50
vinn   inn_s 0 pwl(0 0.6 55n 0.6 56n {0.6 - delta/2} 75n {0.6 - delta/2} 76n {0.6 + delta/2}
+                  95n {0.6 + delta/2} 96n 0.6)
rinn   inn_s vinn 50

* ------------------------------------------------------------------------------
* Common-mode excitation, 2 uA into each output at 112 ns
* ------------------------------------------------------------------------------
ikickp 0 vop pwl(0 0 112n 0 112.05n 2u)
ikickm 0 vom pwl(0 0 112n 0 112.05n 2u)

* ------------------------------------------------------------------------------
* Controls, 50 ps edges, coarse code 3 in Phi3, Phi2 of conversion 5 held
* ------------------------------------------------------------------------------
* p1e
vc0  c0_s 0 pwl(0 {h} 3n {h} 3.05n 0 20n 0 20.05n {h} 23n {h} 23.05n 0 40n 0 40.05n {h} 43n {h}
+               43.05n 0 60n 0 60.05n {h} 63n {h} 63.05n 0 80n 0 80.05n {h} 83n {h} 83.05n 0 100n 0
+               100.05n {h} 103n {h} 103.05n 0)
* p1
vc1  c1_s 0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0 40n 0 40.05n {h} 44n {h}
+               44.05n 0 60n 0 60.05n {h} 64n {h} 64.05n 0 80n 0 80.05n {h} 84n {h} 84.05n 0 100n 0
+               100.05n {h} 104n {h} 104.05n 0)
* in_a
vc2  c2_s 0 pwl(0 {h} 4n {h} 4.05n 0 20n 0 20.05n {h} 24n {h} 24.05n 0 40n 0 40.05n {h} 44n {h}
+               44.05n 0 60n 0 60.05n {h} 64n {h} 64.05n 0 80n 0 80.05n {h} 84n {h} 84.05n 0 100n 0
+               100.05n {h} 104n {h} 104.05n 0)
* in_2
vc3  c3_s 0 pwl(0 {h2} 4n {h2} 4.05n 0 20n 0 20.05n {h2} 24n {h2} 24.05n 0 40n 0 40.05n {h2}
+               44n {h2} 44.05n 0 60n 0 60.05n {h2} 64n {h2} 64.05n 0 80n 0 80.05n {h2} 84n {h2}
+               84.05n 0 100n 0 100.05n {h2} 104n {h2} 104.05n 0)
* in_4
vc4  c4_s 0 pwl(0 {h4} 4n {h4} 4.05n 0 20n 0 20.05n {h4} 24n {h4} 24.05n 0 40n 0 40.05n {h4}
+               44n {h4} 44.05n 0 60n 0 60.05n {h4} 64n {h4} 64.05n 0 80n 0 80.05n {h4} 84n {h4}
+               84.05n 0 100n 0 100.05n {h4} 104n {h4} 104.05n 0)
* vcm_a
vc5  c5_s 0 pwl(0 0 4n 0 4.05n {h} 12n {h} 12.05n 0 24n 0 24.05n {h} 32n {h} 32.05n 0 44n 0
+               44.05n {h} 52n {h} 52.05n 0 64n 0 64.05n {h} 72n {h} 72.05n 0 84n 0 84.05n {h}
+               92n {h} 92.05n 0 104n 0 104.05n {h})
* vcm_2
vc6  c6_s 0 pwl(0 {l2} 4n {l2} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {l2} 24n {l2} 24.05n {h}
+               32n {h} 32.05n 0 40n 0 40.05n {l2} 44n {l2} 44.05n {h} 52n {h} 52.05n 0 60n 0
+               60.05n {l2} 64n {l2} 64.05n {h} 72n {h} 72.05n 0 80n 0 80.05n {l2} 84n {l2}
+               84.05n {h} 92n {h} 92.05n 0 100n 0 100.05n {l2} 104n {l2} 104.05n {h})
* vcm_4
vc7  c7_s 0 pwl(0 {l4} 4n {l4} 4.05n {h} 12n {h} 12.05n 0 20n 0 20.05n {l4} 24n {l4} 24.05n {h}
+               32n {h} 32.05n 0 40n 0 40.05n {l4} 44n {l4} 44.05n {h} 52n {h} 52.05n 0 60n 0
+               60.05n {l4} 64n {l4} 64.05n {h} 72n {h} 72.05n 0 80n 0 80.05n {l4} 84n {l4}
+               84.05n {h} 92n {h} 92.05n 0 100n 0 100.05n {l4} 104n {l4} 104.05n {h})
* ts_2
vc8  c8_s 0 pwl(0 {h2} 12n {h2} 12.05n {h} 20n {h} 20.05n {h2} 32n {h2} 32.05n {h} 40n {h}
+               40.05n {h2} 52n {h2} 52.05n {h} 60n {h} 60.05n {h2} 72n {h2} 72.05n {h} 80n {h}
+               80.05n {h2} 92n {h2} 92.05n {h} 100n {h} 100.05n {h2})
* ts_4
vc9  c9_s 0 pwl(0 {h4} 12n {h4} 12.05n {h} 20n {h} 20.05n {h4} 32n {h4} 32.05n {h} 40n {h}
+               40.05n {h4} 52n {h4} 52.05n {h} 60n {h} 60.05n {h4} 72n {h4} 72.05n {h} 80n {h}
+               80.05n {h4} 92n {h4} 92.05n {h} 100n {h} 100.05n {h4})
* th_2
vc10 c10_s 0 pwl(0 {l2} 12n {l2} 12.05n 0 20n 0 20.05n {l2} 32n {l2} 32.05n 0 40n 0 40.05n {l2}
+                52n {l2} 52.05n 0 60n 0 60.05n {l2} 72n {l2} 72.05n 0 80n 0 80.05n {l2} 92n {l2}
+                92.05n 0 100n 0 100.05n {l2})
* th_4
vc11 c11_s 0 pwl(0 {l4} 12n {l4} 12.05n 0 20n 0 20.05n {l4} 32n {l4} 32.05n 0 40n 0 40.05n {l4}
+                52n {l4} 52.05n 0 60n 0 60.05n {l4} 72n {l4} 72.05n 0 80n 0 80.05n {l4} 92n {l4}
+                92.05n 0 100n 0 100.05n {l4})
* d4h
vc12 c12_s 0 pwl(0 0)
* d4l
vc13 c13_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0 52n 0
+                52.05n {h} 60n {h} 60.05n 0 72n 0 72.05n {h} 80n {h} 80.05n 0 92n 0 92.05n {h}
+                100n {h} 100.05n 0)
* d2h
vc14 c14_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0 52n 0
+                52.05n {h} 60n {h} 60.05n 0 72n 0 72.05n {h} 80n {h} 80.05n 0 92n 0 92.05n {h}
+                100n {h} 100.05n 0)
* d2l
vc15 c15_s 0 pwl(0 0)
* d1h
vc16 c16_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0 52n 0
+                52.05n {h} 60n {h} 60.05n 0 72n 0 72.05n {h} 80n {h} 80.05n 0 92n 0 92.05n {h}
+                100n {h} 100.05n 0)
* d1l
vc17 c17_s 0 pwl(0 0)
* d1b
vc18 c18_s 0 pwl(0 0 12n 0 12.05n {h} 20n {h} 20.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0 52n 0
+                52.05n {h} 60n {h} 60.05n 0 72n 0 72.05n {h} 80n {h} 80.05n 0 92n 0 92.05n {h}
+                100n {h} 100.05n 0)
* trk
vc19 c19_s 0 pwl(0 0 4n 0 4.05n {h} 9n {h} 9.05n 0 12n 0 12.05n {h} 20n {h} 20.05n 0 24n 0
+                24.05n {h} 29n {h} 29.05n 0 32n 0 32.05n {h} 40n {h} 40.05n 0 44n 0 44.05n {h}
+                49n {h} 49.05n 0 52n 0 52.05n {h} 60n {h} 60.05n 0 64n 0 64.05n {h} 69n {h}
+                69.05n 0 72n 0 72.05n {h} 80n {h} 80.05n 0 84n 0 84.05n {h} 89n {h} 89.05n 0 92n 0
+                92.05n {h} 100n {h} 100.05n 0 104n 0 104.05n {h})
* azc
vc20 c20_s 0 pwl(0 0 1n 0 1.05n {h} 4n {h} 4.05n 0 21n 0 21.05n {h} 24n {h} 24.05n 0 41n 0
+                41.05n {h} 44n {h} 44.05n 0 61n 0 61.05n {h} 64n {h} 64.05n 0 81n 0 81.05n {h}
+                84n {h} 84.05n 0 101n 0 101.05n {h} 104n {h} 104.05n 0)
* azf
vc21 c21_s 0 pwl(0 0 10n 0 10.05n {h} 12n {h} 12.05n 0 30n 0 30.05n {h} 32n {h} 32.05n 0 50n 0
+                50.05n {h} 52n {h} 52.05n 0 70n 0 70.05n {h} 72n {h} 72.05n 0 90n 0 90.05n {h}
+                92n {h} 92.05n 0)
* az
vc22 c22_s 0 pwl(0 0 1n 0 1.05n {h} 4n {h} 4.05n 0 10n 0 10.05n {h} 12n {h} 12.05n 0 21n 0
+                21.05n {h} 24n {h} 24.05n 0 30n 0 30.05n {h} 32n {h} 32.05n 0 41n 0 41.05n {h}
+                44n {h} 44.05n 0 50n 0 50.05n {h} 52n {h} 52.05n 0 61n 0 61.05n {h} 64n {h}
+                64.05n 0 70n 0 70.05n {h} 72n {h} 72.05n 0 81n 0 81.05n {h} 84n {h} 84.05n 0 90n 0
+                90.05n {h} 92n {h} 92.05n 0 101n 0 101.05n {h} 104n {h} 104.05n 0)
* strobe
vc23 c23_s 0 pwl(0 {h} 1n {h} 1.05n 0 9n 0 9.05n {h} 10n {h} 10.05n 0 20n 0 20.05n {h} 21n {h}
+                21.05n 0 29n 0 29.05n {h} 30n {h} 30.05n 0 40n 0 40.05n {h} 41n {h} 41.05n 0 49n 0
+                49.05n {h} 50n {h} 50.05n 0 60n 0 60.05n {h} 61n {h} 61.05n 0 69n 0 69.05n {h}
+                70n {h} 70.05n 0 80n 0 80.05n {h} 81n {h} 81.05n 0 89n 0 89.05n {h} 90n {h}
+                90.05n 0 100n 0 100.05n {h} 101n {h} 101.05n 0)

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
xcmp  vdd vddd 0 vop vom t3 t5 t6 t7 t8 t9 t10 t11 t13 vbn vbp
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
.tran 10p 130n

.control
* the floating nodes defeat gmin and source stepping, so the .op comes from a
* transient with 1 ns steps over 1 us
optran 1 1 1 1n 1u 0
save vop vom vbn vcm
run

* ------------------------------------------------------------------------------
* Differential margin
* ------------------------------------------------------------------------------
linearize vop vom vbn vcm
let vd    = v(vop) - v(vom)
let dt    = time[1] - time[0]
let first = floor(64e-9 / dt)
let apart = floor(20e-9 / dt)
let width = floor(5e-9 / dt)
let plus  = vd[first, first + width]
let minus = vd[first + apart, first + apart + width]
let dstep = plus - minus
let dfinal = dstep[length(dstep) - 1]
let dpeak  = vecmax(dstep)
let dm_step_mv = 1e3 * dfinal
echo "dm_step_mv = $&dm_step_mv"
if dfinal lt 0.01
  echo "phase_margin_deg = 0"
else
  let mp = (dpeak - dfinal) / dfinal
  if mp lt 1e-4
    let mp = 1e-4
  end
  let zeta = -ln(mp) / sqrt(pi * pi + ln(mp) * ln(mp))
  let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  let dm_overshoot_pct = 100 * mp
  echo "dm_overshoot_pct = $&dm_overshoot_pct"
  echo "phase_margin_deg = $&pm"
end

* ------------------------------------------------------------------------------
* Common-mode margin
* ------------------------------------------------------------------------------
let vc     = (v(vop) + v(vom)) / 2
let before = floor(111.5e-9 / dt)
let start  = floor(112.2e-9 / dt)
let stop   = floor(124e-9 / dt)
let ycm    = vc[start, stop] - vc[before]
let gcm    = ycm[length(ycm) - 1]
let ratio  = ycm / gcm
let cpeak  = vecmax(ratio)
let cm_out_step_mv = 1e3 * gcm
echo "cm_out_step_mv = $&cm_out_step_mv"
if abs(cm_out_step_mv) lt 0.2
  echo "cm_phase_margin_deg = 0"
else
  let mpc = cpeak - 1
  if mpc lt 1e-4
    let mpc = 1e-4
  end
  let zetac = -ln(mpc) / sqrt(pi * pi + ln(mpc) * ln(mpc))
  let pmc = 180 / pi * atan(2 * zetac / sqrt(sqrt(1 + 4 * zetac^4) - 2 * zetac^2))
  let cm_overshoot_pct = 100 * mpc
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
  echo "cm_phase_margin_deg = $&pmc"
end

* held output common mode against VCM
let vcm_error_mv = 1e3 * (vc[before] - v(vcm)[before])
echo "vcm_error_mv = $&vcm_error_mv"
.endc
.end
