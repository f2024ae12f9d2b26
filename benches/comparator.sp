comparator offset after auto-zero, decision time and input reversal
*------------------------------------------------------------------------------
* comparator.sp   one comparator through auto-zero, trip point search
*------------------------------------------------------------------------------

.param vhold  = 0.3
.param vlow   = -12m
.param vstep  = 0.25m
.param nsteps = 97
.param mode   = 1
.param vtrip  = 0
.param vod    = 1m
.param vrev   = 0.4

.csparam vlow   = {vlow}
.csparam vstep  = {vstep}
.csparam nsteps = {nsteps}

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vrp   refp 0 0.8
Vrn   refn 0 0.4
Rrp   refp vrefp 10
Rrn   refn vrefn 10

Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder

Xbias vdd 0 vbn vbp v03 bedsa_bias

*------------------------------------------------------------------------------
* Phase controls, rising edges 200 ps after the clock edge
*------------------------------------------------------------------------------
Vtrk1  trk_a  trk_b  PULSE(0 {vddd} 4.2n 50p 50p 4.75n 20n)
Vtrk2  trk_b  0      PULSE(0 {vddd} 12.2n 50p 50p 7.75n 20n)
Rtrk   trk_a  trk    100
Vtrkb1 trkb_a trkb_b PULSE({vddd} 0 4.2n 50p 50p 4.75n 20n)
Vtrkb2 trkb_b 0      PULSE(0 {-vddd} 12.2n 50p 50p 7.75n 20n)
Rtrkb  trkb_a trkb   100

Vazc   azc_a  0      PULSE(0 {vddd} 1.2n 50p 50p 2.75n 20n)
Razc   azc_a  azc    100
Vazcb  azcb_a 0      PULSE({vddd} 0 1.2n 50p 50p 2.75n 20n)
Razcb  azcb_a azcb   100

Vazf   azf_a  0      PULSE(0 {vddd} 10.2n 50p 50p 1.75n 20n)
Razf   azf_a  azf    100
Vazfb  azfb_a 0      PULSE({vddd} 0 10.2n 50p 50p 1.75n 20n)
Razfb  azfb_a azfb   100

Vazb1  azb_a  azb_b  PULSE({vddd} 0 1.2n 50p 50p 2.75n 20n)
Vazb2  azb_b  0      PULSE(0 {-vddd} 10.2n 50p 50p 1.75n 20n)
Razb   azb_a  azb    100

Vstb1  stb_a  stb_b  PULSE(0 {vddd} 9.2n 50p 50p 0.75n 20n)
Vstb2  stb_b  0      PULSE(0 {vddd} 0.2n 50p 50p 0.75n 20n)
Rstb   stb_a  strobe 100

*------------------------------------------------------------------------------
* Residue source
*------------------------------------------------------------------------------
* Hold value from 4 ns, residue from 12 ns, input reversal 200 ps after the
* fine strobe. Conversion idx runs from 2 ns to 22 ns, so its residue is
* decided by the strobe at 20.2 ns; idx 0 is a warm-up.
Vhw   hw 0 PULSE(0 1 4n 1n 1n 7n 20n)
Vrw   rw 0 PULSE(0 1 12n 1n 50p 7.4n 20n)
Vvw   vw 0 PULSE(0 1 20.4n 50p 300p 0.55n 20n)
Rhw   hw 0 1meg
Rrw   rw 0 1meg
Rvw   vw 0 1meg

Bvd vd 0 V = v(hw) * hold(idx(time)) + v(rw) * level(idx(time)) + v(vw) * reverse(idx(time))
.func idx(t) = floor((t - 2n) / 20n)
.func hold(i) = mode == 1 ? vhold : (i < 1.5 ? vhold : (i < 3.5 ? -vhold : vhold))
.func level(i) = mode == 1 ? vlow + vstep * max(i - 1, 0) : (i < 0.5 ? 0.05 : ((i > 0.5 && i < 1.5) || i > 3.5 ? vtrip - vod : vtrip + vod))
.func reverse(i) = mode == 1 ? 0 : (i > 2.5 && i < 3.5 ? -vrev : (i > 3.5 ? vrev : 0))

Bvp  srcp 0 V = 0.6 + v(vd) / 2
Bvm  srcm 0 V = 0.6 - v(vd) / 2
Rsp  srcp vrp 200
Rsm  srcm vrm 200
Cvp  vrp 0 0.3p
Cvm  vrm 0 0.3p

*------------------------------------------------------------------------------
* Comparator: preamplifiers -25, 0, +25 mV and latches Q7, Q8, Q9
*------------------------------------------------------------------------------
Xpre3 vdd 0 vrp vrm t8 t9 t7 t9 vbn vbp trk trkb azf azfb azc azcb azb p3 m3 bedsa_preamp
Xpre4 vdd 0 vrp vrm t8 t8 t8 t8 vbn vbp trk trkb azf azfb azc azcb azb p4 m4 bedsa_preamp
Xpre5 vdd 0 vrp vrm t9 t8 t9 t7 vbn vbp trk trkb azf azfb azc azcb azb p5 m5 bedsa_preamp
Xint3 p3 m3 p4 m4 pi3 mi3 0 bedsa_interp
Xint4 p4 m4 p5 m5 pi4 mi4 0 bedsa_interp
Xlat7 vddd 0 pi3 mi3 strobe q7 bedsa_latch
Xlat8 vddd 0 p4  m4  strobe q8 bedsa_latch
Xlat9 vddd 0 pi4 mi4 strobe q9 bedsa_latch

* logic input on each latch output
Xlp7 y7 q7 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xln7 y7 q7 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xlp8 y8 q8 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xln8 y8 q8 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xlp9 y9 q9 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xln9 y9 q9 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4

.control
save v(q8) v(strobe) v(vddd) vdd#branch
* trip point: count the fine decisions that are high
let tstop = (nsteps + 1) * 20n + 2n
tran 50p $&tstop
meas tran vlogic find v(vddd) at=1n
let vmid = vlogic / 2
set vmid = "$&vmid"
let highs = 0
let flips = 0
let last = 0
let i = 1
while i lt nsteps + 0.5
  let tq = (i + 1) * 20n + 1.5n
  let qi = -1
  meas tran qi find v(q8) at=$&tq
  if qi lt -0.5
    echo "comparator: a staircase measure did not run"
    quit 1
  end
  let bit = qi gt vmid
  let highs = highs + bit
  let flips = flips + abs(bit - last)
  let last = bit
  let i = i + 1
end
let idd = -1
meas tran idd avg i(vdd) from=22n to=$&tstop
let idd_ua = -idd * 1e6
echo "preamp_supply_ua = $&idd_ua"
echo "staircase_flips = $&flips"
if highs lt 0.5 or highs gt nsteps - 0.5
  echo "comparator: no trip point inside the staircase"
  echo "offset_mv = nan"
  quit 0
end
let trip = vlow + (nsteps - highs) * vstep - vstep / 2
let offset_mv = trip * 1000
echo "offset_mv = $&offset_mv"

* decision time at 1 mV and input reversal, with the mismatch of this sample
alterparam mode = 2
alterparam vtrip = $&trip
reset
tran 20p 112n
let tfall = -1
let trise = -1
meas tran tfall trig v(strobe) val=$vmid rise=1 td=40n targ v(q8) val=$vmid fall=1 td=40n
meas tran trise trig v(strobe) val=$vmid rise=1 td=60n targ v(q8) val=$vmid rise=1 td=60n
if tfall lt 0 or trise lt 0
  echo "comparator: decision time not measured"
  quit 1
end
let decision_ns = 1e9 * max(tfall, trise)
echo "decision_ns = $&decision_ns"
let reversal_flips = 0
foreach tq 81n 82n 89n
  let qr = -1
  meas tran qr find v(q8) at=$tq
  if qr lt $vmid
    let reversal_flips = reversal_flips + 1
  end
end
foreach tq 101n 102n 109n
  let qr = 2
  meas tran qr find v(q8) at=$tq
  if qr gt $vmid
    let reversal_flips = reversal_flips + 1
  end
end
echo "reversal_flips = $&reversal_flips"
.endc

.end
