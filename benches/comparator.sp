comparator offset after auto-zero, decision time and input reversal
*------------------------------------------------------------------------------
* comparator.sp   one comparator through auto-zero, trip point search
*------------------------------------------------------------------------------

.param vhold  = 0.3
.param vlevel = 0
.param vrev   = 0

*------------------------------------------------------------------------------
* Supplies, references and bias
*------------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vddp  vddp 0 {vdd}
Vddl  vddl 0 {vddd}
Vdds  vdds 0 {vdd}
Vrp   refp 0 0.8
Vrn   refn 0 0.4
Rrp   refp vrefp 10
Rrn   refn vrefn 10
Vcm   vcm_s 0 0.6
Rcm   vcm_s vcm_b 10
Ccm   vcm_b 0 1n
Rcmb  vcm_b vcm 0.1

Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder

Xbias vdd 0 vbn vbp v03 bedsa_bias

*------------------------------------------------------------------------------
* Phase controls
*------------------------------------------------------------------------------
* One conversion a run, with the sequencer's slots moved 1.2 ns earlier, so
* that each run starts with the auto-zero switches closed. The operating point
* then converges in tens of iterations rather than thousands. AZC rises at
* 0.25 ns to give its boosters a rising edge.
Vtrk1  trk_a  trk_b  PULSE(0 {vddd} 3n 50p 50p 4.75n 20n)
Vtrk2  trk_b  0      PULSE(0 {vddd} 11n 50p 50p 7.75n 20n)
Rtrk   trk_a  trk    100
Vtrkb1 trkb_a trkb_b PULSE({vddd} 0 3n 50p 50p 4.75n 20n)
Vtrkb2 trkb_b 0      PULSE(0 {-vddd} 11n 50p 50p 7.75n 20n)
Rtrkb  trkb_a trkb   100

Vazc   azc_a  0      PWL(0 0 0.2n 0 0.25n {vddd} 2.75n {vddd} 2.8n 0)
Razc   azc_a  azc    100
Vazcb  azcb_a 0      PWL(0 {vddd} 0.2n {vddd} 0.25n 0 2.75n 0 2.8n {vddd})
Razcb  azcb_a azcb   100

Vazf   azf_a  0      PULSE(0 {vddd} 9n 50p 50p 1.75n 20n)
Razf   azf_a  azf    100
Vazfb  azfb_a 0      PULSE({vddd} 0 9n 50p 50p 1.75n 20n)
Razfb  azfb_a azfb   100

Vazb1  azb_a  azb_b  PWL(0 0 2.75n 0 2.8n {vddd})
Vazb2  azb_b  0      PULSE(0 {-vddd} 9n 50p 50p 1.75n 20n)
Razb   azb_a  azb    100

Vstb1  stb_a  stb_b  PULSE(0 {vddd} 8n 50p 50p 0.75n 20n)
Vstb2  stb_b  0      PULSE(0 {vddd} 19n 50p 50p 0.75n 20n)
Rstb   stb_a  strobe 100

*------------------------------------------------------------------------------
* Residue source
*------------------------------------------------------------------------------
* Held sample from 2.8 ns, residue from 10.8 ns, input reversal 200 ps after
* the fine strobe at 19 ns.
Bvd vd 0 V = ramp(time - 2.8n, 1n) * vhold + ramp(time - 10.8n, 1n) * (vlevel - vhold) + ramp(time - 19.2n, 300p) * vrev
.func ramp(t, rise) = t > 0 ? min(t / rise, 1) : 0

Bvp  srcp 0 V = 0.6 + v(vd) / 2
Bvm  srcm 0 V = 0.6 - v(vd) / 2
Rsp  srcp vrp 200
Rsm  srcm vrm 200
Cvp  vrp 0 0.3p
Cvm  vrm 0 0.3p

*------------------------------------------------------------------------------
* Switch lines, loaded as in the bank
*------------------------------------------------------------------------------
* The six preamplifiers that the bench leaves out are stood in for by one
* switch of six times the width on each line and side, so that every line
* carries its full gate load. Lines, preamplifier 4 and latch 8 have their
* own supplies for the bank power.
Xbootp vrp trkp trk trkb vdds 0 bedsa_trkboot
Xbootm vrm trkm trk trkb vdds 0 bedsa_trkboot
Xboostcp azc azcb azchp vcm vdds 0 bedsa_boost
Xboostcm azc azcb azchm vcm vdds 0 bedsa_boost
Xboostfp azf azfb azfhp vcm vdds 0 bedsa_boost
Xboostfm azf azfb azfhm vcm vdds 0 bedsa_boost
Cwtp trkp 0 15f
Cwtm trkm 0 15f
Cwcp azchp 0 15f
Cwcm azchm 0 15f
Cwfp azfhp 0 15f
Cwfm azfhm 0 15f

Xdtp vrp trkp dtp 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
Xdtm vrm trkm dtm 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
Xdfp vcm azfhp dfp 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
Xdfm vcm azfhm dfm 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
Xdcp vcm azchp dcp 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
Xdcm vcm azchm dcm 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
Cdtp dtp 0 20f
Cdtm dtm 0 20f
Cdfp dfp 0 20f
Cdfm dfm 0 20f
Cdcp dcp 0 20f
Cdcm dcm 0 20f

*------------------------------------------------------------------------------
* Comparator: preamplifiers -25, 0, +25 mV and latches Q7, Q8, Q9
*------------------------------------------------------------------------------
Xpre3 vdd 0 vrp vrm t8 t9 t7 t9 vbn vbp trkp trkm azfhp azfhm azchp azchm azb p3 m3 bedsa_preamp
Xpre4 vddp 0 vrp vrm t8 t8 t8 t8 vbn vbp trkp trkm azfhp azfhm azchp azchm azb p4 m4 bedsa_preamp
Xpre5 vdd 0 vrp vrm t9 t8 t9 t7 vbn vbp trkp trkm azfhp azfhm azchp azchm azb p5 m5 bedsa_preamp
Xint3 p3 m3 p4 m4 pi3 mi3 0 bedsa_interp
Xint4 p4 m4 p5 m5 pi4 mi4 0 bedsa_interp
Xlat7 vddd 0 pi3 mi3 strobe q7 bedsa_latch
Xlat8 vddl 0 p4  m4  strobe q8 bedsa_latch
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
save v(q7) v(q8) v(q9) v(strobe) v(vdd) v(vddd) vddp#branch vddl#branch vdds#branch

* fine bits at capture, 1.8 ns after the fine strobe
let tcap = 20.8n
let vlogic = 0
let badbits = 0
let lo = -12m
let hi = 12m
let probe = 0
let trip = 0
let level = 0
let decision_ns = 0
let reversal_flips = 0
let case = 0

* trip point by bisection, each probe one conversion
while probe lt 8
  let mid = (lo + hi) / 2
  alterparam vlevel = $&mid
  reset
  tran 50p 20.9n
  let vlogic = -1
  let qa = -1
  let qb = -1
  let qc = -1
  meas tran vlogic find v(vddd) at=1n
  meas tran qa find v(q7) at=$&tcap
  meas tran qb find v(q8) at=$&tcap
  meas tran qc find v(q9) at=$&tcap
  if vlogic lt 0 or qa lt -0.5 or qb lt -0.5 or qc lt -0.5
    echo "comparator: a probe measure did not run"
    quit 1
  end
  * bank power over one conversion: nine preamplifiers, fifteen latches and
  * the six switch lines
  if probe eq 0
    let ipre = 1
    let ilat = 1
    let iline = 1
    let vanalog = -1
    meas tran vanalog find v(vdd) at=1n
    meas tran ipre avg i(vddp) from=0.8n to=20.8n
    meas tran ilat avg i(vddl) from=0.8n to=20.8n
    meas tran iline avg i(vdds) from=0.8n to=20.8n
    if ipre gt 0.5 or ilat gt 0.5 or iline gt 0.5 or vanalog lt 0
      echo "comparator: supply current not measured"
      quit 1
    end
    let bank_power_mw = -1000 * ((9 * ipre + iline) * vanalog + 15 * ilat * vlogic)
    echo "bank_power_mw = $&bank_power_mw"
  end

  * an unclean level or a thermometer bubble is a bad bit
  let bits = vector(3)
  let bits[0] = qa
  let bits[1] = qb
  let bits[2] = qc
  let clean = (bits lt 0.1 * vlogic) + (bits gt 0.9 * vlogic)
  let badbits = badbits + 3 - clean[0] - clean[1] - clean[2]
  let high = bits gt vlogic / 2
  let badbits = badbits + (high[1] gt high[0]) + (high[2] gt high[1])

  if high[1]
    let hi = mid
  else
    let lo = mid
  end
  let probe = probe + 1
end

if hi - lo gt 0.1m or lo lt -11.9m or hi gt 11.9m
  echo "comparator: no trip point inside the search range"
  quit 1
end
let trip = (lo + hi) / 2
let offset_mv = trip * 1000
echo "offset_mv = $&offset_mv"
echo "metastable_bad_bits = $&badbits"

* decision time at 1 mV from the opposite held decision, then a 0.4 V input
* reversal 200 ps after the strobe, which must not flip the held bit
while case lt 2
  if case eq 0
    let level = trip - 1m
    alterparam vhold = 0.3
    alterparam vrev = 0.4
  else
    let level = trip + 1m
    alterparam vhold = -0.3
    alterparam vrev = -0.4
  end
  alterparam vlevel = $&level
  reset
  tran 50p 20.9n
  let vlogic = -1
  meas tran vlogic find v(vddd) at=1n
  if vlogic lt 0
    echo "comparator: logic supply not measured"
    quit 1
  end
  let vmid = vlogic / 2
  let tdecide = -1
  if case eq 0
    meas tran tdecide trig v(strobe) val=$&vmid rise=1 td=18n targ v(q8) val=$&vmid fall=1 td=18n
  else
    meas tran tdecide trig v(strobe) val=$&vmid rise=1 td=18n targ v(q8) val=$&vmid rise=1 td=18n
  end
  if tdecide lt 0
    echo "comparator: decision time not measured"
    quit 1
  end
  if tdecide * 1e9 gt decision_ns
    let decision_ns = tdecide * 1e9
  end
  foreach tq 19.8n 20.3n 20.85n
    let qr = -1
    meas tran qr find v(q8) at=$tq
    if qr lt -0.5
      echo "comparator: reversal measure did not run"
      quit 1
    end
    if (qr gt vmid) eq (case eq 0)
      let reversal_flips = reversal_flips + 1
    end
  end
  let case = case + 1
end
echo "decision_ns = $&decision_ns"
echo "reversal_flips = $&reversal_flips"
.endc

.end
