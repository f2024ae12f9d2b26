BEDSA switch on-resistance at fixed channel levels
* ==============================================================================
* ron.sp   on-resistance of each MDAC switch kind
* ==============================================================================
* Each switch sits on its own booster or bootstrap with the line load it has
* in the MDAC, driven by a phase driver. The channel is held at the level
* with 10 mV across it, and Ron is read 8 ns after the switch turns on.

.param vddd  = 1.2
.param h     = {vddd}
.param delta = 0.01

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vdd    vdd_s   0  {vdd}
rvdd   vdd_s   vdd  0.5
vddd   vddd_s  0  {vddd}
rvddd  vddd_s  vddd 0.5
vcm    vcm_s   0  0.6
rcm    vcm_s   vcm_b 10
ccm    vcm_b   0  1n
rcmb   vcm_b   vcm  0.1

vl4    l4   0  0.4
vl6    l6   0  0.6
vl8    l8   0  0.8
vl3    l3   0  0.3
vh4    h4   0  {0.4 + delta}
vh6    h6   0  {0.6 + delta}
vh8    h8   0  {0.8 + delta}
vh3    h3   0  {0.3 + delta}

* one source for each measured switch, so that it is read alone
vmboot4  mboot4  0  {0.4 + delta}
vmboot6  mboot6  0  {0.6 + delta}
vmboot8  mboot8  0  {0.8 + delta}
vmvcm4   mvcm4   0  {0.4 + delta}
vmvcm6   mvcm6   0  {0.6 + delta}
vmvcm8   mvcm8   0  {0.8 + delta}
vmdac4   mdac4   0  {0.4 + delta}
vmdac6   mdac6   0  {0.6 + delta}
vmdac8   mdac8   0  {0.8 + delta}
vmrst4   mrst4   0  {0.4 + delta}
vmrst6   mrst6   0  {0.6 + delta}
vmrst8   mrst8   0  {0.8 + delta}
vmv03    mv03    0  {0.3 + delta}

* ------------------------------------------------------------------------------
* Phase controls
* ------------------------------------------------------------------------------

vcon  con_s 0 pwl(0 0 1n 0 1.05n {h})
rcon  con_s con 50

* ------------------------------------------------------------------------------
* Drivers and lines
* ------------------------------------------------------------------------------

xdboot con boot  bootb  vddd 0 bedsa_drv
xdvcm  con vcmen vcmenb vddd 0 bedsa_drv
xddac  con dacen dacenb vddd 0 bedsa_drv
xdrst  con rsten rstenb vddd 0 bedsa_drv
xdv03  con v03en v03enb vddd 0 bedsa_drv

* input bootstraps, four on one driver as on INA
xboot4  l4 mboot4 boot bootb vdd 0 bedsa_bootsw
xboot6  l6 mboot6 boot bootb vdd 0 bedsa_bootsw
xboot8  l8 mboot8 boot bootb vdd 0 bedsa_bootsw
xbootd  l6 h6 boot bootb vdd 0 bedsa_bootsw

* VCM line, four switches as on VCMAH
xbvcm  vcmen vcmenb gvcm vcm vdd 0 bedsa_boost
xcwvcm gvcm 0 cparasitic C=4f
xvcm4  mvcm4 l4 gvcm 0 bedsa_bsw
xvcm6  mvcm6 l6 gvcm 0 bedsa_bsw
xvcm8  mvcm8 l8 gvcm 0 bedsa_bsw
xvcmd  h6 l6 gvcm 0 bedsa_bsw

* DAC line, two switches as on D4HH, at three levels on three lines
xbdac4 dacen dacenb gdac4 vcm vdd 0 bedsa_boost
xbdac6 dacen dacenb gdac6 vcm vdd 0 bedsa_boost
xbdac8 dacen dacenb gdac8 vcm vdd 0 bedsa_boost
xcwd4  gdac4 0 cparasitic C=4f
xcwd6  gdac6 0 cparasitic C=4f
xcwd8  gdac8 0 cparasitic C=4f
xdac4  mdac4 l4 gdac4 0 bedsa_bsw
xdac6  mdac6 l6 gdac6 0 bedsa_bsw
xdac8  mdac8 l8 gdac8 0 bedsa_bsw
xdac4d h4 l4 gdac4 0 bedsa_bsw
xdac6d h6 l6 gdac6 0 bedsa_bsw
xdac8d h8 l8 gdac8 0 bedsa_bsw

* output reset line, three switches as on P1H
xbrst4 rsten rstenb grst4 vcm vdd 0 bedsa_boost
xbrst6 rsten rstenb grst6 vcm vdd 0 bedsa_boost
xbrst8 rsten rstenb grst8 vcm vdd 0 bedsa_boost
xcwr4  grst4 0 cparasitic C=4f
xcwr6  grst6 0 cparasitic C=4f
xcwr8  grst8 0 cparasitic C=4f
xrst4  mrst4 l4 grst4 0 bedsa_bsw
xrst6  mrst6 l6 grst6 0 bedsa_bsw
xrst8  mrst8 l8 grst8 0 bedsa_bsw
xrst4a h4 l4 grst4 0 bedsa_bsw
xrst6a h6 l6 grst6 0 bedsa_bsw
xrst8a h8 l8 grst8 0 bedsa_bsw
xrst4b h4 l4 grst4 0 bedsa_bsw
xrst6b h6 l6 grst6 0 bedsa_bsw
xrst8b h8 l8 grst8 0 bedsa_bsw

* summing-node switch at V03
xv03   mv03 l3 v03en 0 bedsa_nsw

.options method=gear reltol=1e-4
.tran 10p 10n

.control
save i(vmboot4) i(vmboot6) i(vmboot8) i(vmvcm4) i(vmvcm6) i(vmvcm8) i(vmdac4) i(vmdac6) i(vmdac8)
+ i(vmrst4) i(vmrst6) i(vmrst8) i(vmv03) v(xboot6.g) v(gvcm) v(gdac6) v(grst6) v(vdd)
run

meas tran i_boot4 find i(vmboot4) at=9n
meas tran i_boot6 find i(vmboot6) at=9n
meas tran i_boot8 find i(vmboot8) at=9n
meas tran i_vcm4 find i(vmvcm4) at=9n
meas tran i_vcm6 find i(vmvcm6) at=9n
meas tran i_vcm8 find i(vmvcm8) at=9n
meas tran i_dac4 find i(vmdac4) at=9n
meas tran i_dac6 find i(vmdac6) at=9n
meas tran i_dac8 find i(vmdac8) at=9n
meas tran i_rst4 find i(vmrst4) at=9n
meas tran i_rst6 find i(vmrst6) at=9n
meas tran i_rst8 find i(vmrst8) at=9n
meas tran i_v03 find i(vmv03) at=9n

meas tran g_boot6 find v(xboot6.g) at=9n
meas tran g_vcm   find v(gvcm) at=9n
meas tran g_dac   find v(gdac6) at=9n
meas tran g_rst   find v(grst6) at=9n
meas tran v_dd    find v(vdd) at=9n

let d = 0.01
let ron_boot_0p4_ohm  = d/abs(i_boot4)
let ron_boot_0p6_ohm  = d/abs(i_boot6)
let ron_boot_0p8_ohm  = d/abs(i_boot8)
let ron_vcm_0p4_ohm   = d/abs(i_vcm4)
let ron_vcm_0p6_ohm   = d/abs(i_vcm6)
let ron_vcm_0p8_ohm   = d/abs(i_vcm8)
let ron_dac_0p4_ohm   = d/abs(i_dac4)
let ron_dac_0p6_ohm   = d/abs(i_dac6)
let ron_dac_0p8_ohm   = d/abs(i_dac8)
let ron_reset_0p4_ohm = d/abs(i_rst4)
let ron_reset_0p6_ohm = d/abs(i_rst6)
let ron_reset_0p8_ohm = d/abs(i_rst8)
let ron_v03_0p3_ohm   = d/abs(i_v03)

* boosted levels above VDD
let boost_boot_0p6_mv = 1e3*(g_boot6 - v_dd)
let boost_vcm_mv      = 1e3*(g_vcm - v_dd)
let boost_dac_mv      = 1e3*(g_dac - v_dd)
let boost_reset_mv    = 1e3*(g_rst - v_dd)

echo "ron_boot_0p4_ohm = $&ron_boot_0p4_ohm"
echo "ron_boot_0p6_ohm = $&ron_boot_0p6_ohm"
echo "ron_boot_0p8_ohm = $&ron_boot_0p8_ohm"
echo "ron_vcm_0p4_ohm = $&ron_vcm_0p4_ohm"
echo "ron_vcm_0p6_ohm = $&ron_vcm_0p6_ohm"
echo "ron_vcm_0p8_ohm = $&ron_vcm_0p8_ohm"
echo "ron_dac_0p4_ohm = $&ron_dac_0p4_ohm"
echo "ron_dac_0p6_ohm = $&ron_dac_0p6_ohm"
echo "ron_dac_0p8_ohm = $&ron_dac_0p8_ohm"
echo "ron_reset_0p4_ohm = $&ron_reset_0p4_ohm"
echo "ron_reset_0p6_ohm = $&ron_reset_0p6_ohm"
echo "ron_reset_0p8_ohm = $&ron_reset_0p8_ohm"
echo "ron_v03_0p3_ohm = $&ron_v03_0p3_ohm"
echo "boost_boot_0p6_mv = $&boost_boot_0p6_mv"
echo "boost_vcm_mv = $&boost_vcm_mv"
echo "boost_dac_mv = $&boost_dac_mv"
echo "boost_reset_mv = $&boost_reset_mv"
.endc
.end
