BEDSA logic in d_cosim with the phase drivers, gain 4
* ==============================================================================
* logic_cosim.sp   Sequencer, encoder and drivers at gain 4
* ==============================================================================

.param vddd=1.2

.include $ROOT/spice/bedsa_digital.spice
.include $ROOT/spice/bedsa_drivers.spice

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------

vsupply VDDD 0 {vddd}

vclk    sclk   0 pulse(0 {vddd} 0.5n 50p 50p 0.45n 1n)
rclk    sclk   CLK 50
vrst    srst   0 pwl(0 0 40.2n 0 40.25n {vddd})
rrst    srst   RST_N 1k
vgain1  sgain1 0 {vddd}
rgain1  sgain1 GAIN1 1k
vgain0  sgain0 0 0
rgain0  sgain0 GAIN0 1k

* ------------------------------------------------------------------------------
* Latch outputs
* ------------------------------------------------------------------------------
* Each conversion k starts at 40.5 + 20(k-1) ns. Coarse patterns (N = 6 0 4 2)
* stand from slot 9.3 to the next slot 0.3, fine patterns (F = 15 0 11 5) from
* there to slot 9.3, as from the strobed SR latches. Conversions 1 and 3 also
* raise the latches that are not coarse in the coarse window.

vq1  sq1  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0 120.80n 0 120.85n {vddd})
rq1  sq1  Q1  100
vq2  sq2  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd})
rq2  sq2  Q2  100
vq3  sq3  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0 120.80n 0 120.85n {vddd})
rq3  sq3  Q3  100
vq4  sq4  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd})
rq4  sq4  Q4  100
vq5  sq5  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0 120.80n 0 120.85n {vddd})
rq5  sq5  Q5  100
vq6  sq6  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq6  sq6  Q6  100
vq7  sq7  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq7  sq7  Q7  100
vq8  sq8  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq8  sq8  Q8  100
vq9  sq9  0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq9  sq9  Q9  100
vq10 sq10 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq10 sq10 Q10 100
vq11 sq11 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 109.80n {vddd} 109.85n 0)
rq11 sq11 Q11 100
vq12 sq12 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0)
rq12 sq12 Q12 100
vq13 sq13 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 100.80n {vddd} 100.85n 0)
rq13 sq13 Q13 100
vq14 sq14 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0)
rq14 sq14 Q14 100
vq15 sq15 0 pwl(0 0 49.80n 0 49.85n {vddd} 69.80n {vddd} 69.85n 0 89.80n 0 89.85n {vddd} 100.80n {vddd} 100.85n 0)
rq15 sq15 Q15 100

* ------------------------------------------------------------------------------
* Logic and drivers
* ------------------------------------------------------------------------------

xdigital VDDD 0 CLK RST_N GAIN1 GAIN0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID bedsa_digital

xdrivers VDDD 0 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ P1E P1EB P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB
+ VCM2 VCM2B VCM4 VCM4B TS2 TS2B TS4 TS4B TH2 TH2B TH4 TH4B
+ D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB
+ D1B D1BB TRK TRKB AZC AZCB AZF AZFB AZ AZB STROBE STROBEB bedsa_drivers

cl_p1e      P1E      0 50f
cl_p1eb     P1EB     0 50f
cl_p1       P1       0 50f
cl_p1b      P1B      0 50f
cl_ina      INA      0 50f
cl_inab     INAB     0 50f
cl_in2      IN2      0 50f
cl_in2b     IN2B     0 50f
cl_in4      IN4      0 50f
cl_in4b     IN4B     0 50f
cl_vcma     VCMA     0 50f
cl_vcmab    VCMAB    0 50f
cl_vcm2     VCM2     0 50f
cl_vcm2b    VCM2B    0 50f
cl_vcm4     VCM4     0 50f
cl_vcm4b    VCM4B    0 50f
cl_ts2      TS2      0 50f
cl_ts2b     TS2B     0 50f
cl_ts4      TS4      0 50f
cl_ts4b     TS4B     0 50f
cl_th2      TH2      0 50f
cl_th2b     TH2B     0 50f
cl_th4      TH4      0 50f
cl_th4b     TH4B     0 50f
cl_d4h      D4H      0 50f
cl_d4hb     D4HB     0 50f
cl_d4l      D4L      0 50f
cl_d4lb     D4LB     0 50f
cl_d2h      D2H      0 50f
cl_d2hb     D2HB     0 50f
cl_d2l      D2L      0 50f
cl_d2lb     D2LB     0 50f
cl_d1h      D1H      0 50f
cl_d1hb     D1HB     0 50f
cl_d1l      D1L      0 50f
cl_d1lb     D1LB     0 50f
cl_d1b      D1B      0 50f
cl_d1bb     D1BB     0 50f
cl_trk      TRK      0 50f
cl_trkb     TRKB     0 50f
cl_azc      AZC      0 50f
cl_azcb     AZCB     0 50f
cl_azf      AZF      0 50f
cl_azfb     AZFB     0 50f
cl_az       AZ       0 50f
cl_azb      AZB      0 50f
cl_strobe   STROBE   0 50f
cl_strobeb  STROBEB  0 50f

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Conversion 3 starts at 80.5 ns: Phi2 at 84.5, coarse strobe at 89.5, Phi3
* at 92.5, and conversion 4 at 100.5 ns. Non-overlap is taken between the 50%
* points of the control that falls and the one that rises on the same edge.

.save v(CLK) v(C0) v(C1) v(P1E) v(P1) v(P1B) v(INA) v(VCMA) v(VCMAB) v(TRK) v(STROBE)
+ v(D1B) v(AZF) v(DVALID) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(VDDD) i(vsupply)

.control
* XSPICE devices cut trtol to 1, which costs about a third more CPU time here
* for under 2 ps on any figure, so the analog default of 7 is restored.
set xtrtol=7
tran 100p 125n

meas tran supply find v(VDDD) at=1n
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* Non-overlap
meas tran nonov_p1_vcma     trig v(P1)   val=$&half fall=1 td=83n targ v(VCMA)   val=$&half rise=1 td=83n
meas tran nonov_p1b_vcmab   trig v(P1B)  val=$&half rise=1 td=83n targ v(VCMAB)  val=$&half fall=1 td=83n
meas tran nonov_ina_vcma    trig v(INA)  val=$&half fall=1 td=83n targ v(VCMA)   val=$&half rise=1 td=83n
meas tran nonov_trk_strobe  trig v(TRK)  val=$&half fall=1 td=88n targ v(STROBE) val=$&half rise=1 td=88n
meas tran nonov_vcma_d1b    trig v(VCMA) val=$&half fall=1 td=91n targ v(D1B)    val=$&half rise=1 td=91n
meas tran nonov_azf_trk     trig v(AZF)  val=$&half fall=1 td=91n targ v(TRK)    val=$&half rise=1 td=91n
meas tran nonov_d1b_ina     trig v(D1B)  val=$&half fall=1 td=99n targ v(INA)    val=$&half rise=1 td=99n
meas tran nonov_trk_strobe0 trig v(TRK)  val=$&half fall=1 td=99n targ v(STROBE) val=$&half rise=1 td=99n
let pairs = vector(8)
let pairs[0] = nonov_p1_vcma
let pairs[1] = nonov_p1b_vcmab
let pairs[2] = nonov_ina_vcma
let pairs[3] = nonov_trk_strobe
let pairs[4] = nonov_vcma_d1b
let pairs[5] = nonov_azf_trk
let pairs[6] = nonov_d1b_ina
let pairs[7] = nonov_trk_strobe0
let nonov_min_ps = minimum(pairs) * 1e12
echo "nonov_min_ps = $&nonov_min_ps"

* Driver delays and edges into 50 fF
meas tran driver_rise trig v(C1)  val=$&half rise=1 td=99n targ v(P1)  val=$&half rise=1 td=99n
meas tran driver_fall trig v(C0)  val=$&half fall=1 td=81n targ v(P1E) val=$&half fall=1 td=81n
meas tran edge_rise   trig v(P1)  val=$&low  rise=1 td=99n targ v(P1)  val=$&high rise=1 td=99n
meas tran edge_fall   trig v(P1E) val=$&high fall=1 td=81n targ v(P1E) val=$&low  fall=1 td=81n
meas tran skew_outb   trig v(P1B) val=$&half rise=1 td=83n targ v(P1)  val=$&half fall=1 td=83n

* Output codes, expected 43 and 21 with DVALID, and no DVALID before
meas tran dvalid_early max v(DVALID) from=41n to=103n
meas tran dvalid_3 find v(DVALID) at=104.2n
meas tran dvalid_4 find v(DVALID) at=124.2n
meas tran bit0_3 find v(DOUT0) at=104.2n
meas tran bit1_3 find v(DOUT1) at=104.2n
meas tran bit2_3 find v(DOUT2) at=104.2n
meas tran bit3_3 find v(DOUT3) at=104.2n
meas tran bit4_3 find v(DOUT4) at=104.2n
meas tran bit5_3 find v(DOUT5) at=104.2n
let dout_conv3 = (bit0_3 + 2*bit1_3 + 4*bit2_3 + 8*bit3_3 + 16*bit4_3 + 32*bit5_3) / supply
meas tran bit0_4 find v(DOUT0) at=124.2n
meas tran bit1_4 find v(DOUT1) at=124.2n
meas tran bit2_4 find v(DOUT2) at=124.2n
meas tran bit3_4 find v(DOUT3) at=124.2n
meas tran bit4_4 find v(DOUT4) at=124.2n
meas tran bit5_4 find v(DOUT5) at=124.2n
let dout_conv4 = (bit0_4 + 2*bit1_4 + 4*bit2_4 + 8*bit3_4 + 16*bit4_4 + 32*bit5_4) / supply
echo "dout_conv3 = $&dout_conv3"
echo "dout_conv4 = $&dout_conv4"

* Supply power over conversion 4
meas tran supply_current avg i(vsupply) from=100.5n to=120.5n
let power_uw = -supply_current * supply * 1e6
echo "power_uw = $&power_uw"

* CPU time of the transient
rusage time > cpu_time.txt
fopen handle cpu_time.txt
fread line $handle length
fclose $handle
strstr place "$line" "="
let start = $place + 2
strslice seconds "$line" $&start 12
echo "cpu_s = $seconds"
.endc

.end
