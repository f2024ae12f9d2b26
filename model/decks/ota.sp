BEDSA OTA open-loop gain, bandwidth and noise in the gain-4 feedback network
* ==============================================================================
* ota.sp   OTA loaded open-loop response and noise at gain 4
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd_s 0 {vdd}
rvdd   vdd_s vdd 0.5
vcm    vcm   0 0.6
xbias  vdd 0 vbn vbp v03 bedsa_bias

* ------------------------------------------------------------------------------
* OTA in the array as in Phi3 at gain 4
* ------------------------------------------------------------------------------
* XP drives the inverting side for VOP. Every unit is on the summing node and
* every bottom plate on VCM.
xota  vdd 0 xm xp vop vom p1 p1h vbn vbp bedsa_ota
xarr  xp xm vop vom xp xm xp xm vcm vcm vcm vcm vcm vcm vcm vcm 0 bedsa_caparray
vp1   p1  0 0
vp1h  p1h 0 0

* nine preamplifier input capacitors on each output
xclp  vop 0 cap_cmim w={cload_w} l={cload_w}
xclm  vom 0 cap_cmim w={cload_w} l={cload_w}

* ------------------------------------------------------------------------------
* DC paths for the operating point
* ------------------------------------------------------------------------------
* The summing nodes, the hold capacitors and the CMFB node only reach
* capacitors in Phi3. Each gets 10 Mohm to a pin that the control block sets
* from a Phi1 operating point, so the DC solution is the held state. The
* summing nodes are driven for AC through 1 F, which shorts the noise of
* their pins and leaves the OTA open loop above a few hertz.
rfbp  vop xp    10meg
rpxp  xp  pinxp 10meg
vpxp  pinxp 0 0
rfbm  vom xm    10meg
rpxm  xm  pinxm 10meg
vpxm  pinxm 0 0
rcmp  vop xota.cmc 10meg
rcmm  vom xota.cmc 10meg
rcmr  xota.cmc pincmc 10meg
vpcmc pincmc 0 0
rgp   xota.gp pingp 10meg
vpgp  pingp 0 0.5
rgm   xota.gm pingm 10meg
vpgm  pingm 0 0.5
cdxp  xp srcp 1
cdxm  xm srcm 1
vsrcp srcp 0 dc 0 ac 0.5
vsrcm srcm 0 dc 0 ac -0.5

.csparam vdd = {vdd}

* The DC paths also allow a solution with the outputs at a rail, which the
* guesses steer the operating point away from.
.nodeset v(vop)=0.6 v(vom)=0.6 v(xp)=0.3 v(xm)=0.3

* KLU gives wrong .noise results, so the Sparse solver is chosen.
.options sparse rshunt=1e12

.control
set num_threads=1

* Phi1: hold nodes on the first-stage drains and CMC on its reference
alter @vp1[dc] = $&vdd
let boosted = vdd + 0.45
alter @vp1h[dc] = $&boosted
op
let held_gp   = v(xota.gp)
let held_gm   = v(xota.gm)
let held_vref = v(xota.vref)
let held_v03  = v(v03)
let pin = 2*held_v03 - 0.6
alter @vpxp[dc] = $&pin
alter @vpxm[dc] = $&pin
let pin = 3*held_vref - 1.2
alter @vpcmc[dc] = $&pin
alter @vpgp[dc] = $&held_gp
alter @vpgm[dc] = $&held_gm
alter @vp1[dc] = 0
alter @vp1h[dc] = 0

* held Phi3, with the pins moved until the outputs sit at VCM and the
* summing nodes at V03, because the CMFB's DC path through the pins is weak.
* A full step overshoots, so each pin moves by the error alone.
repeat 12
  op
  let output_cm = (v(vop) + v(vom))/2
  let pin = v(pinxp) + v(v03) - v(xp)
  alter @vpxp[dc] = $&pin
  alter @vpxm[dc] = $&pin
  let pin = v(pincmc) + output_cm - 0.6
  alter @vpcmc[dc] = $&pin
end
op
let op_vop  = v(vop)
let op_vom  = v(vom)
let op_xp   = v(xp)
let op_v03  = v(v03)
echo "op_vop = $&op_vop"
echo "op_vom = $&op_vom"
echo "op_xp = $&op_xp"
echo "op_v03 = $&op_v03"

ac dec 20 1k 20g
let vo = v(vop) - v(vom)
let ix = i(vsrcp)
wrdata ota_ac.txt vo ix

noise v(vop, vom) vsrcp dec 20 10k 20g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc
.end
