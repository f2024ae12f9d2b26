* ==============================================================================
* bedsa_mdac.spice   MDAC core: array, switches and OTA
* ==============================================================================

.subckt bedsa_mdac VDD VSS VINP VINN VCM V03 T6 T10 VBN VBP VOP VOM
+ P1E P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB VCM2 VCM2B VCM4 VCM4B
+ TS2 TS4 TH2 TH4 D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB D1B D1BB

* array and amplifier
* XP drives the OTA's inverting side for VOP, so each side is non-inverting overall
xarr  XP XM VOP VOM T2P T2M T4P T4M B1AP B1AM B1BP B1BM B2P B2M B4P B4M VSS bedsa_caparray
xota  VDD VSS XM XP VOP VOM P1 P1H VBN VBP bedsa_ota

* input sampling
xina_p  VINP B1AP INA INAB VDD VSS bedsa_bootsw
xinb_p  VINP B1BP INA INAB VDD VSS bedsa_bootsw
xin2_p  VINP B2P  IN2 IN2B VDD VSS bedsa_bootsw
xin4_p  VINP B4P  IN4 IN4B VDD VSS bedsa_bootsw
xina_m  VINN B1AM INA INAB VDD VSS bedsa_bootsw
xinb_m  VINN B1BM INA INAB VDD VSS bedsa_bootsw
xin2_m  VINN B2M  IN2 IN2B VDD VSS bedsa_bootsw
xin4_m  VINN B4M  IN4 IN4B VDD VSS bedsa_bootsw

* ------------------------------------------------------------------------------
* Boosted gate lines
* ------------------------------------------------------------------------------
* One booster a line. Each line carries 4 fF of estimated wire besides its
* switch gates, which together set the boosted level. VCMAH, with four
* switches, sits near the top of the booster's load range. P1 drives two
* boosters, P1H for the OTA's hold switches and P1R for the output resets,
* because one booster on the drawn line to all five switches stayed about
* 0.17 V short of its level at ss_cold.

xbvcma VCMA VCMAB VCMAH VCM VDD VSS bedsa_boost
xbvcm2 VCM2 VCM2B VCM2H VCM VDD VSS bedsa_boost
xbvcm4 VCM4 VCM4B VCM4H VCM VDD VSS bedsa_boost
xbd4h  D4H  D4HB  D4HH  VCM VDD VSS bedsa_boost
xbd4l  D4L  D4LB  D4LH  VCM VDD VSS bedsa_boost
xbd2h  D2H  D2HB  D2HH  VCM VDD VSS bedsa_boost
xbd2l  D2L  D2LB  D2LH  VCM VDD VSS bedsa_boost
xbd1h  D1H  D1HB  D1HH  VCM VDD VSS bedsa_boost
xbd1l  D1L  D1LB  D1LH  VCM VDD VSS bedsa_boost
xbd1b  D1B  D1BB  D1BH  VCM VDD VSS bedsa_boost
xbp1   P1   P1B   P1H   VCM VDD VSS bedsa_boost
xbp1r  P1   P1B   P1R   VCM VDD VSS bedsa_boost

xcwvca VCMAH VSS cparasitic C=4f
xcwvc2 VCM2H VSS cparasitic C=4f
xcwvc4 VCM4H VSS cparasitic C=4f
xcwd4h D4HH  VSS cparasitic C=4f
xcwd4l D4LH  VSS cparasitic C=4f
xcwd2h D2HH  VSS cparasitic C=4f
xcwd2l D2LH  VSS cparasitic C=4f
xcwd1h D1HH  VSS cparasitic C=4f
xcwd1l D1LH  VSS cparasitic C=4f
xcwd1b D1BH  VSS cparasitic C=4f
xcwp1  P1H   VSS cparasitic C=4f
xcwp1r P1R   VSS cparasitic C=4f

* bottom plates to VCM
xvca_p  B1AP VCM VCMAH VSS bedsa_bsw
xvcb_p  B1BP VCM VCMAH VSS bedsa_bsw
xvc2_p  B2P  VCM VCM2H VSS bedsa_bsw
xvc4_p  B4P  VCM VCM4H VSS bedsa_bsw
xvca_m  B1AM VCM VCMAH VSS bedsa_bsw
xvcb_m  B1BM VCM VCMAH VSS bedsa_bsw
xvc2_m  B2M  VCM VCM2H VSS bedsa_bsw
xvc4_m  B4M  VCM VCM4H VSS bedsa_bsw

* residue DAC, T10 = VCM + 50 mV, T6 = VCM - 50 mV
xd4h_p  B4P  T10 D4HH VSS bedsa_bsw
xd4l_p  B4P  T6  D4LH VSS bedsa_bsw
xd4h_m  B4M  T6  D4HH VSS bedsa_bsw
xd4l_m  B4M  T10 D4LH VSS bedsa_bsw
xd2h_p  B2P  T10 D2HH VSS bedsa_bsw
xd2l_p  B2P  T6  D2LH VSS bedsa_bsw
xd2h_m  B2M  T6  D2HH VSS bedsa_bsw
xd2l_m  B2M  T10 D2LH VSS bedsa_bsw
xd1h_p  B1AP T10 D1HH VSS bedsa_bsw
xd1l_p  B1AP T6  D1LH VSS bedsa_bsw
xd1h_m  B1AM T6  D1HH VSS bedsa_bsw
xd1l_m  B1AM T10 D1LH VSS bedsa_bsw
* 1Cb takes the fixed half step
xd1b_p  B1BP T10 D1BH VSS bedsa_bsw
xd1b_m  B1BM T6  D1BH VSS bedsa_bsw

* output and summing-node reset
* The OTA stays powered in Phi1, so the outputs are also shorted together: any
* difference left when P1 opens adds straight to the held sample.
xro_p  VOP VCM P1R VSS bedsa_bsw
xro_m  VOM VCM P1R VSS bedsa_bsw
xro_d  VOP VOM P1R VSS bedsa_bsw
xrx_p  XP  V03 P1E VSS bedsa_nsw
xrx_m  XM  V03 P1E VSS bedsa_nsw

* gain-selected units, on the summing node or held at V03
xts2_p  T2P XP  TS2 VSS bedsa_nsw
xts2_m  T2M XM  TS2 VSS bedsa_nsw
xts4_p  T4P XP  TS4 VSS bedsa_nsw
xts4_m  T4M XM  TS4 VSS bedsa_nsw
xth2_p  T2P V03 TH2 VSS bedsa_nsw
xth2_m  T2M V03 TH2 VSS bedsa_nsw
xth4_p  T4P V03 TH4 VSS bedsa_nsw
xth4_m  T4M V03 TH4 VSS bedsa_nsw

.ends bedsa_mdac
