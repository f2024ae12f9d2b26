BEDSA sampling network noise at gain 4
* ==============================================================================
* sampling_noise.sp   array noise in Phi1 just before the sampling edge
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------
vdd    vdd_s 0 {vdd}
rvdd   vdd_s vdd 0.5
vcm    vcm_s 0 0.6
rcm    vcm_s vcm 10
vinp   inp_s 0 dc 0.6 ac 1
rinp   inp_s vinp 50
vinn   inn_s 0 0.6
rinn   inn_s vinn 50
xbias  vdd 0 vbn vbp v03 bedsa_bias

* ------------------------------------------------------------------------------
* Array in Phi1 at gain 4
* ------------------------------------------------------------------------------
* A bootstrap has no DC operating point, so each input switch is stood in for
* by one boosted NMOS (bedsa_bsw) whose gate is a supply above the input, as
* the bootstrap holds it. The frozen noise charge does not depend on the switch
* resistance.
vgin  gin  0 {vdd + 0.6}
vgout gout 0 {vdd + 0.45}
vp1e  p1e  0 {vdd}
xarr  xp xm op om xp xm xp xm b1ap b1am b1bp b1bm b2p b2m b4p b4m 0 bedsa_caparray
xs1ap b1ap vinp gin 0 bedsa_bsw
xs1bp b1bp vinp gin 0 bedsa_bsw
xs2p  b2p  vinp gin 0 bedsa_bsw
xs4p  b4p  vinp gin 0 bedsa_bsw
xs1am b1am vinn gin 0 bedsa_bsw
xs1bm b1bm vinn gin 0 bedsa_bsw
xs2m  b2m  vinn gin 0 bedsa_bsw
xs4m  b4m  vinn gin 0 bedsa_bsw
xrop  op   vcm  gout 0 bedsa_bsw
xrom  om   vcm  gout 0 bedsa_bsw
xrxp  xp   v03  p1e 0 bedsa_nsw
xrxm  xm   v03  p1e 0 bedsa_nsw

* ------------------------------------------------------------------------------
* Frozen charge
* ------------------------------------------------------------------------------
* The summing node floats from the sampling edge on, so its charge is what the
* OTA later moves onto Cf. The probe gives that charge over Cf, differential,
* from the array values of the capacitor run at this corner.
bqp  qp 0 v = (cx_p*v(xp) - c1a_p*v(b1ap) - c1b_p*v(b1bp) - c2_p*v(b2p) - c4_p*v(b4p) - cf_p*v(op))/cf_p
bqm  qm 0 v = (cx_m*v(xm) - c1a_m*v(b1am) - c1b_m*v(b1bm) - c2_m*v(b2m) - c4_m*v(b4m) - cf_m*v(om))/cf_m

* KLU gives wrong .noise results, so the Sparse solver is chosen.
.options sparse

.control
set num_threads=1
noise v(qp, qm) vinp dec 20 1k 1t
print onoise_total
let sampled_noise_uv = 1e6*onoise_total
echo "sampled_noise_uv = $&sampled_noise_uv"
.endc
.end
