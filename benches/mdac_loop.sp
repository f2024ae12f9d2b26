BEDSA MDAC loop margins at gain 1
* ==============================================================================
* mdac_loop.sp   MDAC differential and common-mode loop margins
* ==============================================================================

.include $ROOT/spice/bedsa_mdac.spice
.include $ROOT/spice/bedsa_cmpbank.spice
.include $ROOT/spice/bedsa_drivers.spice

.param h     = {vddd}
.param h2    = {gain >= 2 ? vddd : 0}
.param l2    = {gain >= 2 ? 0 : vddd}
.param h4    = {gain >= 4 ? vddd : 0}
.param l4    = {gain >= 4 ? 0 : vddd}
.param delta = {0.01 / gain}
.param rdc   = 1e7
.param rpin  = 1e7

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
* Input, +delta in conversion 2 and -delta in conversion 3, 50 ohm source
* ------------------------------------------------------------------------------
vinp   inp_s 0 pwl(0 0.6 19n 0.6 19.1n {0.6 + delta/2} 39n {0.6 + delta/2} 39.1n {0.6 - delta/2}
+                  59n {0.6 - delta/2} 59.1n 0.6)
rinp   inp_s vinp 50
vinn   inn_s 0 pwl(0 0.6 19n 0.6 19.1n {0.6 - delta/2} 39n {0.6 - delta/2} 39.1n {0.6 + delta/2}
+                  59n {0.6 + delta/2} 59.1n 0.6)
rinn   inn_s vinn 50

* ==============================================================================
* Phase controls
* ==============================================================================
* Coarse code 3 and four conversions, then Phi2 of the fourth is held from
* 64 ns. The dc value of each source is its level in the held Phi2, which the
* AC operating point uses. Sources in series add pulse trains, so that a
* control can take three levels or end high.
vc0   c0_s  0     dc 0     pulse(0 {h} 0 50p 50p 2.95n 20n 4)
vc1   c1_s  0     dc 0     pulse(0 {h} 0 50p 50p 3.95n 20n 4)
vc2   c2_s  0     dc 0     pulse(0 {h} 0 50p 50p 3.95n 20n 4)
vc3   c3_s  0     dc 0     pulse(0 {h2} 0 50p 50p 3.95n 20n 4)
vc4   c4_s  0     dc 0     pulse(0 {h4} 0 50p 50p 3.95n 20n 4)
vc5   c5_s  c5_t  dc 0     pulse(0 {h} 4n 50p 50p 7.95n 20n 3)
vc5t  c5_t  0     dc {h}   pulse(0 {h} 64n 50p 50p 1)
vc6   c6_s  c6_t  dc 0     pulse(0 {l2} 0 50p 50p 11.95n 20n 3)
vc6t  c6_t  c6_u  dc 0     pulse(0 {h2} 4n 50p 50p 7.95n 20n 3)
vc6u  c6_u  c6_v  dc {l2}  pulse(0 {l2} 60n 50p 50p 1)
vc6v  c6_v  0     dc {h2}  pulse(0 {h2} 64n 50p 50p 1)
vc7   c7_s  c7_t  dc 0     pulse(0 {l4} 0 50p 50p 11.95n 20n 3)
vc7t  c7_t  c7_u  dc 0     pulse(0 {h4} 4n 50p 50p 7.95n 20n 3)
vc7u  c7_u  c7_v  dc {l4}  pulse(0 {l4} 60n 50p 50p 1)
vc7v  c7_v  0     dc {h4}  pulse(0 {h4} 64n 50p 50p 1)
vc8   c8_s  0     dc {h2}  pulse({h2} {h} 12n 50p 50p 7.95n 20n 3)
vc9   c9_s  0     dc {h4}  pulse({h4} {h} 12n 50p 50p 7.95n 20n 3)
vc10  c10_s 0     dc {l2}  pulse({l2} 0 12n 50p 50p 7.95n 20n 3)
vc11  c11_s 0     dc {l4}  pulse({l4} 0 12n 50p 50p 7.95n 20n 3)
vc12  c12_s 0     dc 0
vc13  c13_s 0     dc 0     pulse(0 {h} 12n 50p 50p 7.95n 20n 3)
vc14  c14_s 0     dc 0     pulse(0 {h} 12n 50p 50p 7.95n 20n 3)
vc15  c15_s 0     dc 0
vc16  c16_s 0     dc 0     pulse(0 {h} 12n 50p 50p 7.95n 20n 3)
vc17  c17_s 0     dc 0
vc18  c18_s 0     dc 0     pulse(0 {h} 12n 50p 50p 7.95n 20n 3)
vc19  c19_s c19_t dc 0     pulse(0 {h} 4n 50p 50p 4.95n 20n 3)
vc19t c19_t c19_u dc 0     pulse(0 {h} 12n 50p 50p 7.95n 20n 3)
vc19u c19_u 0     dc {h}   pulse(0 {h} 64n 50p 50p 1)
vc20  c20_s 0     dc 0     pulse(0 {h} 1n 50p 50p 2.95n 20n 4)
vc21  c21_s 0     dc 0     pulse(0 {h} 10n 50p 50p 1.95n 20n 3)
vc22  c22_s c22_t dc 0     pulse(0 {h} 1n 50p 50p 2.95n 20n 4)
vc22t c22_t 0     dc 0     pulse(0 {h} 10n 50p 50p 1.95n 20n 3)
vc23  c23_s c23_t dc 0     pulse(0 {h} 9n 50p 50p 0.95n 20n 3)
vc23t c23_t 0     dc 0     pulse(0 {h} 0 50p 50p 0.95n 20n 4)

rc0   c0_s  c0  50
rc1   c1_s  c1  50
rc2   c2_s  c2  50
rc3   c3_s  c3  50
rc4   c4_s  c4  50
rc5   c5_s  c5  50
rc6   c6_s  c6  50
rc7   c7_s  c7  50
rc8   c8_s  c8  50
rc9   c9_s  c9  50
rc10  c10_s c10 50
rc11  c11_s c11 50
rc12  c12_s c12 50
rc13  c13_s c13 50
rc14  c14_s c14 50
rc15  c15_s c15 50
rc16  c16_s c16 50
rc17  c17_s c17 50
rc18  c18_s c18 50
rc19  c19_s c19 50
rc20  c20_s c20 50
rc21  c21_s c21 50
rc22  c22_s c22 50
rc23  c23_s c23 50
* ==============================================================================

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

* ------------------------------------------------------------------------------
* DC paths for the AC operating point
* ------------------------------------------------------------------------------
* The summing, CMFB and hold nodes only reach capacitors and open switches in
* Phi2, and the boosted gate lines hold their level on booster capacitors.
* Resistors of 10 Mohm give each a DC path to a source that the control block
* sets from the settled transient, so the DC solution is the held Phi2. The
* summing nodes and CMC get a divider from the outputs rather than a fixed pin,
* which closes both loops at DC. Every pole they add lies below 300 kHz, and
* before the transient the sources sit at the expected levels.
rfbp   vop            xmdac.xp        {rdc}
rsmp   xmdac.xp       pin_xp          {rdc}
vpxp   pin_xp   0     dc 0
rfbm   vom            xmdac.xm        {rdc}
rsmm   xmdac.xm       pin_xm          {rdc}
vpxm   pin_xm   0     dc 0
rcmp   vop            xmdac.xota.cmc  {rdc}
rcmm   vom            xmdac.xota.cmc  {rdc}
rcmr   xmdac.xota.cmc pin_cmc         {rdc}
vpcmc  pin_cmc  0     dc -0.3
rgp    xmdac.xota.gp  pin_gp          {rpin}
vpgp   pin_gp   0     dc 0.47
rgm    xmdac.xota.gm  pin_gm          {rpin}
vpgm   pin_gm   0     dc 0.47

* booster capacitor tops, which set the boosted lines
rbvca  xmdac.xbvca.top pin_bvca {rpin}
vbvca  pin_bvca 0 dc {vdd}
rbvc2  xmdac.xbvc2.top pin_bvc2 {rpin}
vbvc2  pin_bvc2 0 dc {vdd}
rbvc4  xmdac.xbvc4.top pin_bvc4 {rpin}
vbvc4  pin_bvc4 0 dc {vdd}
rbd4h  xmdac.xbd4h.top pin_bd4h {rpin}
vbd4h  pin_bd4h 0 dc {vdd}
rbd4l  xmdac.xbd4l.top pin_bd4l {rpin}
vbd4l  pin_bd4l 0 dc {vdd}
rbd2h  xmdac.xbd2h.top pin_bd2h {rpin}
vbd2h  pin_bd2h 0 dc {vdd}
rbd2l  xmdac.xbd2l.top pin_bd2l {rpin}
vbd2l  pin_bd2l 0 dc {vdd}
rbd1h  xmdac.xbd1h.top pin_bd1h {rpin}
vbd1h  pin_bd1h 0 dc {vdd}
rbd1l  xmdac.xbd1l.top pin_bd1l {rpin}
vbd1l  pin_bd1l 0 dc {vdd}
rbd1b  xmdac.xbd1b.top pin_bd1b {rpin}
vbd1b  pin_bd1b 0 dc {vdd}
rbp1   xmdac.xbp1.top pin_bp1 {rpin}
vbp1   pin_bp1 0 dc {vdd}

* comparator track lines, held by their bootstrap capacitors
rtrkp  xcmp.trkp pin_trkp {rpin}
vtrkp  pin_trkp 0 dc {vdd}
rtrkm  xcmp.trkm pin_trkm {rpin}
vtrkm  pin_trkm 0 dc {vdd}

* preamplifier gates, floating between auto-zero phases
.param vgate = 0.7
rg0p  xcmp.xpre0.gp pin_g0p {rpin}
vg0p  pin_g0p 0 dc {vgate}
rg0m  xcmp.xpre0.gm pin_g0m {rpin}
vg0m  pin_g0m 0 dc {vgate}
rg1p  xcmp.xpre1.gp pin_g1p {rpin}
vg1p  pin_g1p 0 dc {vgate}
rg1m  xcmp.xpre1.gm pin_g1m {rpin}
vg1m  pin_g1m 0 dc {vgate}
rg2p  xcmp.xpre2.gp pin_g2p {rpin}
vg2p  pin_g2p 0 dc {vgate}
rg2m  xcmp.xpre2.gm pin_g2m {rpin}
vg2m  pin_g2m 0 dc {vgate}
rg3p  xcmp.xpre3.gp pin_g3p {rpin}
vg3p  pin_g3p 0 dc {vgate}
rg3m  xcmp.xpre3.gm pin_g3m {rpin}
vg3m  pin_g3m 0 dc {vgate}
rg4p  xcmp.xpre4.gp pin_g4p {rpin}
vg4p  pin_g4p 0 dc {vgate}
rg4m  xcmp.xpre4.gm pin_g4m {rpin}
vg4m  pin_g4m 0 dc {vgate}
rg5p  xcmp.xpre5.gp pin_g5p {rpin}
vg5p  pin_g5p 0 dc {vgate}
rg5m  xcmp.xpre5.gm pin_g5m {rpin}
vg5m  pin_g5m 0 dc {vgate}
rg6p  xcmp.xpre6.gp pin_g6p {rpin}
vg6p  pin_g6p 0 dc {vgate}
rg6m  xcmp.xpre6.gm pin_g6m {rpin}
vg6m  pin_g6m 0 dc {vgate}
rg7p  xcmp.xpre7.gp pin_g7p {rpin}
vg7p  pin_g7p 0 dc {vgate}
rg7m  xcmp.xpre7.gm pin_g7m {rpin}
vg7m  pin_g7m 0 dc {vgate}
rg8p  xcmp.xpre8.gp pin_g8p {rpin}
vg8p  pin_g8p 0 dc {vgate}
rg8m  xcmp.xpre8.gm pin_g8m {rpin}
vg8m  pin_g8m 0 dc {vgate}

* ------------------------------------------------------------------------------
* Loop injection, off in the transient
* ------------------------------------------------------------------------------
* Unit AC currents into the outputs and into the summing or CMFB node, one
* pair at a time. With the OTA as the only forward path, the two responses
* give the loop gain: the first gives the feedback ratio and the second the
* forward gain.
iop    0              vop            dc 0 ac 0
iom    vom            0              dc 0 ac 0
ixp    0              xmdac.xp       dc 0 ac 0
ixm    xmdac.xm       0              dc 0 ac 0
icmc   0              xmdac.xota.cmc dc 0 ac 0

.options method=gear reltol=1e-4 rshunt=1e12
.tran 20p 76n 0 50p

.control
save vop vom vcm xmdac.xp xmdac.xm xmdac.b1ap xmdac.xota.cmc xmdac.xota.gp xmdac.xota.gm
+ xmdac.xbvca.top xmdac.xbvc2.top xmdac.xbvc4.top xmdac.xbd4h.top xmdac.xbd4l.top xmdac.xbd2h.top
+ xmdac.xbd2l.top xmdac.xbd1h.top xmdac.xbd1l.top xmdac.xbd1b.top xmdac.xbp1.top
+ xcmp.trkp xcmp.trkm xcmp.xpre4.xp
+ xcmp.xpre0.gp xcmp.xpre0.gm xcmp.xpre1.gp xcmp.xpre1.gm xcmp.xpre2.gp xcmp.xpre2.gm
+ xcmp.xpre3.gp xcmp.xpre3.gm xcmp.xpre4.gp xcmp.xpre4.gm xcmp.xpre5.gp xcmp.xpre5.gm
+ xcmp.xpre6.gp xcmp.xpre6.gm xcmp.xpre7.gp xcmp.xpre7.gm xcmp.xpre8.gp xcmp.xpre8.gm
tran 20p 76n 0 50p
set op_ok = 0
set dm_ok = 0
set cm_ok = 0

* ------------------------------------------------------------------------------
* Held Phi2
* ------------------------------------------------------------------------------
set held = $curplot
let last = length(time) - 1
let vcm_error_mv = 1e3 * ((v(vop)[last] + v(vom)[last]) / 2 - v(vcm)[last])
echo "vcm_error_mv = $&vcm_error_mv"
let held_vop  = v(vop)[last]
let held_vom  = v(vom)[last]
let held_xp   = v(xmdac.xp)[last]
let held_xm   = v(xmdac.xm)[last]
let held_cmc  = v(xmdac.xota.cmc)[last]
let held_vcm  = v(vcm)[last]
let pin_xp  = 2 * held_xp - held_vop
let pin_xm  = 2 * held_xm - held_vom
let pin_cmc = 3 * held_cmc - held_vop - held_vom
alter @vpxp[dc] = $&pin_xp
alter @vpxm[dc] = $&pin_xm
alter @vpcmc[dc] = $&pin_cmc
let pin = v(xmdac.xota.gp)[last]
alter @vpgp[dc] = $&pin
let pin = v(xmdac.xota.gm)[last]
alter @vpgm[dc] = $&pin
let pin = v(xmdac.xbvca.top)[last]
alter @vbvca[dc] = $&pin
let pin = v(xmdac.xbvc2.top)[last]
alter @vbvc2[dc] = $&pin
let pin = v(xmdac.xbvc4.top)[last]
alter @vbvc4[dc] = $&pin
let pin = v(xmdac.xbd4h.top)[last]
alter @vbd4h[dc] = $&pin
let pin = v(xmdac.xbd4l.top)[last]
alter @vbd4l[dc] = $&pin
let pin = v(xmdac.xbd2h.top)[last]
alter @vbd2h[dc] = $&pin
let pin = v(xmdac.xbd2l.top)[last]
alter @vbd2l[dc] = $&pin
let pin = v(xmdac.xbd1h.top)[last]
alter @vbd1h[dc] = $&pin
let pin = v(xmdac.xbd1l.top)[last]
alter @vbd1l[dc] = $&pin
let pin = v(xmdac.xbd1b.top)[last]
alter @vbd1b[dc] = $&pin
let pin = v(xmdac.xbp1.top)[last]
alter @vbp1[dc] = $&pin
let pin = v(xcmp.trkp)[last]
alter @vtrkp[dc] = $&pin
let pin = v(xcmp.trkm)[last]
alter @vtrkm[dc] = $&pin
let pin = v(xcmp.xpre0.gp)[last]
alter @vg0p[dc] = $&pin
let pin = v(xcmp.xpre0.gm)[last]
alter @vg0m[dc] = $&pin
let pin = v(xcmp.xpre1.gp)[last]
alter @vg1p[dc] = $&pin
let pin = v(xcmp.xpre1.gm)[last]
alter @vg1m[dc] = $&pin
let pin = v(xcmp.xpre2.gp)[last]
alter @vg2p[dc] = $&pin
let pin = v(xcmp.xpre2.gm)[last]
alter @vg2m[dc] = $&pin
let pin = v(xcmp.xpre3.gp)[last]
alter @vg3p[dc] = $&pin
let pin = v(xcmp.xpre3.gm)[last]
alter @vg3m[dc] = $&pin
let pin = v(xcmp.xpre4.gp)[last]
alter @vg4p[dc] = $&pin
let pin = v(xcmp.xpre4.gm)[last]
alter @vg4m[dc] = $&pin
let pin = v(xcmp.xpre5.gp)[last]
alter @vg5p[dc] = $&pin
let pin = v(xcmp.xpre5.gm)[last]
alter @vg5m[dc] = $&pin
let pin = v(xcmp.xpre6.gp)[last]
alter @vg6p[dc] = $&pin
let pin = v(xcmp.xpre6.gm)[last]
alter @vg6m[dc] = $&pin
let pin = v(xcmp.xpre7.gp)[last]
alter @vg7p[dc] = $&pin
let pin = v(xcmp.xpre7.gm)[last]
alter @vg7m[dc] = $&pin
let pin = v(xcmp.xpre8.gp)[last]
alter @vg8p[dc] = $&pin
let pin = v(xcmp.xpre8.gm)[last]
alter @vg8m[dc] = $&pin

* ------------------------------------------------------------------------------
* Step cross-check, Phi2 of conversions 2 and 3
* ------------------------------------------------------------------------------
linearize vop vom
let vd     = v(vop) - v(vom)
let dt     = time[1] - time[0]
let first  = floor(24.4e-9 / dt)
let apart  = floor(20e-9 / dt)
let width  = floor(7.4e-9 / dt)
let dstep  = vd[first, first + width] - vd[first + apart, first + apart + width]
let dfinal = dstep[length(dstep) - 1]
let dm_step_mv = 1e3 * dfinal
let dm_overshoot_pct = 100 * (vecmax(dstep) - dfinal) / dfinal
echo "dm_step_mv = $&dm_step_mv"
echo "dm_overshoot_pct = $&dm_overshoot_pct"

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------
* The outputs, a sampling bottom plate and a comparator input must sit within
* 10 mV of the held transient, or no margin is printed.
op
let op_vop_mv    = 1e3 * (v(vop) - {$held}.held_vop)
let op_vom_mv    = 1e3 * (v(vom) - {$held}.held_vom)
let op_plate_mv  = 1e3 * (v(xmdac.b1ap) - {$held}.held_vcm)
let op_shift_mv  = 1e3 * (v(xmdac.xp) - {$held}.held_xp)
let op_track_mv  = 1e3 * (v(xcmp.xpre4.xp) - v(vop))
echo "op_vop_mv = $&op_vop_mv"
echo "op_vom_mv = $&op_vom_mv"
echo "op_plate_mv = $&op_plate_mv"
echo "op_summing_shift_mv = $&op_shift_mv"
echo "op_track_mv = $&op_track_mv"
if abs(op_vop_mv) le 10
  if abs(op_vom_mv) le 10
    if abs(op_plate_mv) le 10
      if abs(op_track_mv) le 10
        set op_ok = 1
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
* Each loop is a transconductance from a sensing node (summing nodes, CMC) to
* the outputs, closed by a passive network with the capacitors Cf or Ccm
* between them. Injection at the outputs gives the return ratio k and the
* closed-loop impedance z, injection at the sensing node gives the forward
* ratio a. These fix the feedback admittance yf, the output admittance yo and
* the transconductance gm, and the loop gain is the return ratio of gm, so the
* passive coupling through Cf and Ccm is not counted as gain.
alter @iop[acmag] = 1
alter @iom[acmag] = 1
ac dec 20 10k 20g
set dm_out = $curplot
let vo = v(vop) - v(vom)
let vx = v(xmdac.xp) - v(xmdac.xm)
alter @iop[acmag] = 0
alter @iom[acmag] = 0
alter @ixp[acmag] = 1
alter @ixm[acmag] = 1
ac dec 20 10k 20g
set dm_sense = $curplot
let vo = v(vop) - v(vom)
let vx = v(xmdac.xp) - v(xmdac.xm)
alter @ixp[acmag] = 0
alter @ixm[acmag] = 0
alter @iop[acmag] = 1
alter @iom[acmag] = -1
ac dec 20 10k 20g
set cm_out = $curplot
let vo = (v(vop) + v(vom)) / 2
let vx = v(xmdac.xota.cmc)
alter @iop[acmag] = 0
alter @iom[acmag] = 0
alter @icmc[acmag] = 1
ac dec 20 10k 20g
set cm_sense = $curplot
let vo = (v(vop) + v(vom)) / 2
let vx = v(xmdac.xota.cmc)
alter @icmc[acmag] = 0

* differential: unit port currents at the outputs and the summing nodes
let k    = {$dm_out}.vx / {$dm_out}.vo
let z    = {$dm_out}.vo
let a    = {$dm_sense}.vo / {$dm_sense}.vx
let yf   = 1 / ({$dm_sense}.vx / k - {$dm_sense}.vo)
let yo   = 1 / (z * (1 - k * a))
let gm   = yf - a * yo
let loop_dm = gm * k / (1 / z - gm * k)

* common mode: 1 A into each output, 1 A into CMC
let k    = {$cm_out}.vx / {$cm_out}.vo
let z    = {$cm_out}.vo / 2
let a    = {$cm_sense}.vo / {$cm_sense}.vx
let yf   = 1 / ({$cm_sense}.vx / k - {$cm_sense}.vo)
let yo   = 1 / (z * (1 - k * a))
let gm   = yf - a * yo
let loop_cm = gm * k / (1 / z - gm * k)

* ------------------------------------------------------------------------------
* Margins at the first unity crossing
* ------------------------------------------------------------------------------
let freq = real(frequency)
let npts = length(freq)
let at1m = 0
while freq[at1m] lt 1e6
  let at1m = at1m + 1
end
let loops = 0
while loops lt 2
  if loops eq 0
    let loop = loop_dm
  else
    let loop = loop_cm
  end
  let mag   = abs(loop)
  let phase = 180 / pi * cph(loop)
  let cross = -1
  let k = at1m
  while k lt npts - 1
    if cross lt 0 and mag[k] ge 1 and mag[k + 1] lt 1
      let cross = k
    end
    let k = k + 1
  end
  let gain_db = 20 * log10(mag[at1m])
  let margin = 0
  let fc_mhz = 0
  if cross ge 0 and mag[at1m] gt 1
    let w = log10(mag[cross]) / (log10(mag[cross]) - log10(mag[cross + 1]))
    let fc_mhz = 1e-6 * 10^(log10(freq[cross]) + w * (log10(freq[cross + 1]) - log10(freq[cross])))
    let margin = 180 + phase[cross] + w * (phase[cross + 1] - phase[cross])
    * The unwrapped phase can gain a full turn below 1 MHz, where the DC
    * paths shape the loop, so the margin is taken modulo 360 degrees.
    let margin = margin - 360 * floor((margin + 180) / 360)
  end
  if loops eq 0
    echo "dm_loop_gain_db = $&gain_db"
    echo "dm_crossover_mhz = $&fc_mhz"
    let pm_dm = margin
    if margin gt 0
      set dm_ok = 1
    end
  else
    echo "cm_loop_gain_db = $&gain_db"
    echo "cm_crossover_mhz = $&fc_mhz"
    let pm_cm = margin
    if margin gt 0
      set cm_ok = 1
    end
  end
  let loops = loops + 1
end

* A margin is printed only from a checked operating point and a found crossing.
set checked = 0
if $op_ok eq 1
  if $dm_ok eq 1
    if $cm_ok eq 1
      set checked = 1
    end
  end
end
if $checked eq 1
  echo "phase_margin_deg = $&pm_dm"
  echo "cm_phase_margin_deg = $&pm_cm"
else
  echo "phase_margin_deg = 0"
  echo "cm_phase_margin_deg = 0"
  quit 1
end
.endc
.end
