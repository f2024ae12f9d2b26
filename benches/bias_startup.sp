BEDSA bias start-up from a supply ramp
* ==============================================================================
* bias_startup.sp   bias start-up, V03 level and V03 kick recovery
* ==============================================================================
* The supply ramps from 0 to {vdd} in 1 us through 1 ohm. The bias lines carry
* one OTA as their load, fed from its own supply so that the bias power reads alone, held in P1 with its inputs on V03. Start-up is read on
* a unit NMOS mirror of VBN. At 6 us a 30 fC kick (0.3 V through 100 fF) lands
* on V03, positive and then negative, as the summing-node switches give it.

.param vddd = 1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd_s 0 pwl(0 0 1u {vdd})
rvdd   vdd_s vdd 1
vdda   vdda_s 0 pwl(0 0 1u {vdd})
rvdda  vdda_s vdda 1
vcm    vcm_s 0 pwl(0 0 1u 0.6)
rcm    vcm_s vcm_b 10
ccm    vcm_b 0 1n
rcmb   vcm_b vcm 0.1

* ------------------------------------------------------------------------------
* Bias with its OTA load
* ------------------------------------------------------------------------------
xbias  vdd 0 vbn vbp v03 bedsa_bias
xota   vdda 0 v03 v03 vop vom vdda vdda vbn vbp bedsa_ota
rop    vop vcm 1k
rom    vom vcm 1k

* unit mirror of the bias current, drain held at 0.6 V
xunit  drain vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
vunit  drain_s 0 pwl(0 0 1u 0.6)
runit  drain_s drain 1

* ------------------------------------------------------------------------------
* V03 kick, +0.3 V then -0.3 V through 100 fF
* ------------------------------------------------------------------------------
vkick  kick_s 0 pwl(0 0 6u 0 6.00005u 0.3 7u 0.3 7.00005u 0)
rkick  kick_s kick 50
ckick  kick v03 100f

.options method=gear reltol=1e-4
.tran 0.1n 8u 0 2n

.control
save vdd vdda vbn vbp v03 i(vunit) i(vdd) i(vdda)
run
linearize vdd vdda vbn vbp v03 i(vunit) i(vdd) i(vdda)
let dt     = time[1] - time[0]
let unit   = -i(vunit)
let final  = unit[floor(5.9e-6 / dt)]
let off    = abs(unit - final) gt 0.05 * final
let early  = time lt 5.9e-6
let index  = vector(length(time))
let last   = vecmax(off * early * index)
* a bias stuck at zero current is also within 5% of its final value
if last ge floor(5.8e-6 / dt) or final lt 1e-6
  echo "startup_us = 100"
else
  let startup_us = 1e6 * time[last + 1]
  echo "startup_us = $&startup_us"
end
let unit_ua  = 1e6 * final
let v03_mv   = 1e3 * v03[floor(5.9e-6 / dt)]
let power_uw = 1e6 * vdd[floor(5.9e-6 / dt)] * -i(vdd)[floor(5.9e-6 / dt)]
let ota_uw = 1e6 * vdda[floor(5.9e-6 / dt)] * -i(vdda)[floor(5.9e-6 / dt)]
echo "unit_current_ua = $&unit_ua"
echo "v03_mv = $&v03_mv"
echo "bias_power_uw = $&power_uw"
echo "ota_power_uw = $&ota_uw"

* V03 start-up: last time V03 is more than 5 mV from its settled level
let v03off  = abs(v03 - v03[floor(5.9e-6 / dt)]) gt 5e-3
let v03last = vecmax(v03off * early * index)
let v03_startup_us = 1e6 * time[v03last + 1]
echo "v03_startup_us = $&v03_startup_us"

* kick recovery to within 1 mV
let kickstart = floor(6e-6 / dt)
let kickstop  = floor(6.5e-6 / dt)
let window    = v03[kickstart, kickstop]
let kick_mv   = 1e3 * (vecmax(window) - v03_mv / 1e3)
let settled   = abs(window - v03_mv / 1e3) gt 1e-3
let steps     = vector(length(window))
let v03_recovery_ns = 1e9 * dt * (vecmax(settled * steps) + 1)
echo "v03_kick_mv = $&kick_mv"
echo "v03_recovery_ns = $&v03_recovery_ns"
.endc
.end
