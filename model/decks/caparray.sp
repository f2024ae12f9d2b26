BEDSA capacitor array unit and feedback capacitances
* ==============================================================================
* caparray.sp   array capacitances from AC currents at 1 MHz
* ==============================================================================

.include header.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Top plates driven, bottom plates and outputs through ammeters
* ------------------------------------------------------------------------------
xarr  xp xm op om t2p t2m t4p t4m b1ap b1am b1bp b1bm b2p b2m b4p b4m 0 bedsa_caparray

vxp   xp   0 dc 0 ac 1
vt2p  t2p  0 dc 0 ac 1
vt4p  t4p  0 dc 0 ac 1
vxm   xm   0 dc 0 ac 1
vt2m  t2m  0 dc 0 ac 1
vt4m  t4m  0 dc 0 ac 1

vab1ap b1ap 0 0
vab1bp b1bp 0 0
vab2p  b2p  0 0
vab4p  b4p  0 0
vafp   op   0 0
vab1am b1am 0 0
vab1bm b1bm 0 0
vab2m  b2m  0 0
vab4m  b4m  0 0
vafm   om   0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c1a_p_ff  = 1e15*abs(imag(i(vab1ap)))/w
let c1b_p_ff  = 1e15*abs(imag(i(vab1bp)))/w
let c2_p_ff   = 1e15*abs(imag(i(vab2p)))/w
let c4_p_ff   = 1e15*abs(imag(i(vab4p)))/w
let cf_p_ff   = 1e15*abs(imag(i(vafp)))/w
let cx_p_ff   = 1e15*abs(imag(i(vxp) + i(vt2p) + i(vt4p)))/w
let c1a_m_ff  = 1e15*abs(imag(i(vab1am)))/w
let c1b_m_ff  = 1e15*abs(imag(i(vab1bm)))/w
let c2_m_ff   = 1e15*abs(imag(i(vab2m)))/w
let c4_m_ff   = 1e15*abs(imag(i(vab4m)))/w
let cf_m_ff   = 1e15*abs(imag(i(vafm)))/w
let cx_m_ff   = 1e15*abs(imag(i(vxm) + i(vt2m) + i(vt4m)))/w
echo "c1a_p_ff = $&c1a_p_ff"
echo "c1b_p_ff = $&c1b_p_ff"
echo "c2_p_ff = $&c2_p_ff"
echo "c4_p_ff = $&c4_p_ff"
echo "cf_p_ff = $&cf_p_ff"
echo "cx_p_ff = $&cx_p_ff"
echo "c1a_m_ff = $&c1a_m_ff"
echo "c1b_m_ff = $&c1b_m_ff"
echo "c2_m_ff = $&c2_m_ff"
echo "c4_m_ff = $&c4_m_ff"
echo "cf_m_ff = $&cf_m_ff"
echo "cx_m_ff = $&cx_m_ff"
.endc
.end
