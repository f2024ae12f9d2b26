BEDSA whole converter, power-up from a 1 us supply ramp
* ==============================================================================
* powerup.sp   whole converter converting after a supply ramp
* ==============================================================================

.include $ROOT/spice/bedsa.spice

.param gain = 4
.param vddd = 1.2
.param fs   = {0.8/gain}
.param g1   = {floor(gain/4)*vddd}
.param g0   = {(floor(gain/2) - 2*floor(gain/4))*vddd}

* RST_N rises 2 us after the supplies pass 1.08 V, the datasheet's rule, on
* the whole nanosecond that lies halfway between clock edges
.param ramp    = 1u
.param release = {ceil((ramp*1.08/vdd + 2u)*1e9)*1e-9}
.csparam release = {release}

* supplies, references and VCM ramp together from zero
vdd    vdd_s   0  pwl(0 0 {ramp} {vdd})
rvdd   vdd_s   vdd  0.5
vddd   vddd_s  0  pwl(0 0 {ramp} {vddd})
rvddd  vddd_s  vddd 0.5
vrefp  vrefp_s 0  pwl(0 0 {ramp} 0.8)
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0  pwl(0 0 {ramp} 0.4)
rrefn  vrefn_s vrefn 10
vcm    vcm_s   0  pwl(0 0 {ramp} 0.6)
rcm    vcm_s   vcm_b 10
ccm    vcm_b   0  1n
rcmb   vcm_b   vcm  0.1

* input: code centre 20 for twelve conversions, then code centre 44, changing in
* Phi2 as the staircase does
vstair stair   0  pwl(0 {20.5/64 - 0.5} {release + 374n} {20.5/64 - 0.5} {release + 374.05n} {44.5/64 - 0.5})
rstair stair   0  1meg
binp   inp_s   0  v = 0.6*v(vdd_s)/{vdd} + v(stair)*{fs}/2
rinp   inp_s   vinp 50
binn   inn_s   0  v = 0.6*v(vdd_s)/{vdd} - v(stair)*{fs}/2
rinn   inn_s   vinn 50

* clock runs from the start, gain pins follow VDDD
vclk   clk_s   0  pulse(0 {vddd} 0.5n 50p 50p 450p 1n)
bclk   clk_r   0  v = v(clk_s)*v(vddd_s)/{vddd}
rclk   clk_r   clk 50
vrst   rst_s   0  pwl(0 0 {release} 0 {release + 50p} {vddd})
rrst   rst_s   rst_n 50
bg1    gain1   0  v = v(vddd_s)*{g1}/{vddd}
bg0    gain0   0  v = v(vddd_s)*{g0}/{vddd}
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

* Every node, VCM's off-chip capacitor too, starts at zero.
.options method=trap reltol=1e-3

.control
save dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref vdd_s rst_n
set xtrtol=7
let stop = release + 700e-9
tran 0.5n $&stop uic

linearize dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref vdd_s rst_n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref vdd_s rst_n
.endc
.end
