BEDSA whole converter, 96-step input staircase
* ==============================================================================
* staircase.sp   whole converter on a 96-step input staircase
* ==============================================================================

.include $ROOT/spice/bedsa.spice

.param gain = 4
.param vddd = 1.2
.param fs   = {0.8/gain}
.param g1   = {floor(gain/4)*vddd}
.param g0   = {(floor(gain/2) - 2*floor(gain/4))*vddd}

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

* input staircase: the control block writes the steps into vstair, in units of the
* full scale, and the generator scales them for the gain
vstair stair   0  pwl(0 0 1n 0)
rstair stair   0  1meg
binp   inp_s   0  v = 0.6 + v(stair)*{fs}/2
rinp   inp_s   vinp 50
binn   inn_s   0  v = 0.6 - v(stair)*{fs}/2
rinn   inn_s   vinn 50

* clock, reset and gain
* A sine clock needs half the CPU time, but without breakpoints at its edges
* the analog solver rejects steps after Icarus has moved on, and the
* co-simulation reports time reversals. The pulse clock stays.
vclk   clk_s   0  pulse(0 {vddd} 0.5n 50p 50p 450p 1n)
rclk   clk_s   clk 50
vrst   rst_s   0  pwl(0 0 200n 0 200.05n {vddd})
rrst   rst_s   rst_n 50
vg1    gain1   0  {g1}
vg0    gain0   0  {g0}
vgain  gainref 0  {gain}
rgain  gainref 0  1meg

xdut vdd vddd 0 vinp vinn vcm vrefp vrefn clk rst_n gain1 gain0
+ dout5 dout4 dout3 dout2 dout1 dout0 dvalid bedsa

* output loads, one logic input each
cd5 dout5  0 5f
cd4 dout4  0 5f
cd3 dout3  0 5f
cd2 dout2  0 5f
cd1 dout1  0 5f
cd0 dout0  0 5f
cdv dvalid 0 5f

* The logic runs once per ngspice process, so the transient is started from the
* control block only, with no .tran card to run it a second time. The operating
* point of the switched circuit does not converge, so the run starts from zero
* with the supplies on, as at power-up, and the bias, V03 and the common-mode
* loops settle in the 200 ns that RST_N is held low, which the first runs showed
* they need. Only the off-chip VCM capacitor starts charged. RST_N rises halfway
* between clock edges. Trapezoidal integration gives the codes of gear at
* reltol 1e-4; a looser trtol than 7 does not.
.options method=trap reltol=1e-3
.ic v(vcm_b)=0.6 v(vcm)=0.6

.control
save dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref
save vdd_s vddd_s vrefp_s vrefn_s vcm_s i(vdd) i(vddd) i(vrefp) i(vrefn) i(vcm)

* staircase of 96 steps over the full scale at the MDAC output, one step a
* conversion from the eighth conversion after reset, whose code is the first that
* DVALID marks, each step changing in Phi2 or Phi3, well clear of the sampling
* edge whatever the reset synchroniser's depth
let steps = 96
let wave = vector(4*steps)
let k = 0
while k < steps
  let at = 334e-9 + k*20e-9
  let wave[4*k] = at
  let wave[4*k+2] = at + 50e-12
  let wave[4*k+3] = (k + 0.5)/steps - 0.5
  let k = k + 1
end
let k = 1
while k < steps
  let wave[4*k+1] = wave[4*k-1]
  let k = k + 1
end
let wave[0] = 0
let wave[1] = wave[3]
alter @vstair[pwl] = wave
set xtrtol=7
tran 0.5n 2276n uic

* supply and reference power over the converting part
let supplied = -(v(vdd_s)*i(vdd) + v(vddd_s)*i(vddd) + v(vrefp_s)*i(vrefp) + v(vrefn_s)*i(vrefn) + v(vcm_s)*i(vcm))
meas tran supplied_avg avg supplied from=340n to=2270n
let analog_mw = 1e3*supplied_avg
echo "analog_power_mw = $&analog_mw"

linearize dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref
set wr_singlescale
set wr_vecnames
wrdata staircase.txt dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref
.endc
.end
