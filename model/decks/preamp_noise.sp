BEDSA preamplifier noise stored in fine auto-zero
* ==============================================================================
* preamp_noise.sp   preamplifier gate noise in fine auto-zero
* ==============================================================================

.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies, bias and ladder
* ------------------------------------------------------------------------------
vdd     vdd_s 0 {vdd}
rvdd    vdd_s vdd 0.5
vcm     vcm_s 0 0.6
rcm     vcm_s vcm 10
vrefp   refp 0 dc 0.8 ac 1
rrefp   refp vrefp 10
vrefn   refn 0 0.4
rrefn   refn vrefn 10
xbias   vdd 0 vbn vbp v03 bedsa_bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 bedsa_ladder

* ------------------------------------------------------------------------------
* Preamplifier 4 on T8 in fine auto-zero
* ------------------------------------------------------------------------------
* The auto-zero lines sit at their boosted level and the track switches are
* off. Each input capacitor keeps the charge that it has when auto-zero ends,
* so the noise of its voltage here is the offset error that auto-zero stores.
vaz   azh 0 {vdd + 0.35}
vazb  azb 0 0
vtrk  trk 0 0
xpre  vdd 0 vcm vcm t8 t8 t8 t8 vbn vbp trk trk azh azh 0 0 azb op om bedsa_preamp

* charge on each gate node over the input capacitor, differential
bst  st 0 v = v(xpre.gp) - v(xpre.xp) - v(xpre.gm) + v(xpre.xm)

* KLU gives wrong .noise results, so the Sparse solver is chosen.
.options sparse

.control
set num_threads=1
noise v(st) vrefp dec 20 1k 1t
print onoise_total
let stored_noise_uv = 1e6*onoise_total
echo "stored_noise_uv = $&stored_noise_uv"
.endc
.end
