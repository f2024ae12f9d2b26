* ==============================================================================
* bedsa_mdac.spice   MDAC core: array, switches and OTA
* ==============================================================================

.subckt bedsa_mdac VDD VSS VINP VINN VCM V03 T6 T10 VBN VBP VOP VOM
+ P1E P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB VCM2 VCM2B VCM4 VCM4B
+ TS2 TS4 TH2 TH4 D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB D1B D1BB

* array and amplifier
* XP drives the OTA's inverting side for VOP, so each side is non-inverting overall
xarr  XP XM VOP VOM T2P T2M T4P T4M B1AP B1AM B1BP B1BM B2P B2M B4P B4M VSS bedsa_caparray
xota  VDD VSS XM XP VOP VOM P1 P1B VCM VBN VBP bedsa_ota

* input sampling
xina_p  VINP B1AP INA INAB VDD VSS bedsa_bootsw
xinb_p  VINP B1BP INA INAB VDD VSS bedsa_bootsw
xin2_p  VINP B2P  IN2 IN2B VDD VSS bedsa_bootsw
xin4_p  VINP B4P  IN4 IN4B VDD VSS bedsa_bootsw
xina_m  VINN B1AM INA INAB VDD VSS bedsa_bootsw
xinb_m  VINN B1BM INA INAB VDD VSS bedsa_bootsw
xin2_m  VINN B2M  IN2 IN2B VDD VSS bedsa_bootsw
xin4_m  VINN B4M  IN4 IN4B VDD VSS bedsa_bootsw

* bottom plates to VCM
xvca_p  B1AP VCM VCMA VCMAB VDD VSS bedsa_tg
xvcb_p  B1BP VCM VCMA VCMAB VDD VSS bedsa_tg
xvc2_p  B2P  VCM VCM2 VCM2B VDD VSS bedsa_tg
xvc4_p  B4P  VCM VCM4 VCM4B VDD VSS bedsa_tg
xvca_m  B1AM VCM VCMA VCMAB VDD VSS bedsa_tg
xvcb_m  B1BM VCM VCMA VCMAB VDD VSS bedsa_tg
xvc2_m  B2M  VCM VCM2 VCM2B VDD VSS bedsa_tg
xvc4_m  B4M  VCM VCM4 VCM4B VDD VSS bedsa_tg

* residue DAC, T10 = VCM + 50 mV, T6 = VCM - 50 mV
xd4h_p  B4P  T10 D4H D4HB VDD VSS bedsa_tg
xd4l_p  B4P  T6  D4L D4LB VDD VSS bedsa_tg
xd4h_m  B4M  T6  D4H D4HB VDD VSS bedsa_tg
xd4l_m  B4M  T10 D4L D4LB VDD VSS bedsa_tg
xd2h_p  B2P  T10 D2H D2HB VDD VSS bedsa_tg
xd2l_p  B2P  T6  D2L D2LB VDD VSS bedsa_tg
xd2h_m  B2M  T6  D2H D2HB VDD VSS bedsa_tg
xd2l_m  B2M  T10 D2L D2LB VDD VSS bedsa_tg
xd1h_p  B1AP T10 D1H D1HB VDD VSS bedsa_tg
xd1l_p  B1AP T6  D1L D1LB VDD VSS bedsa_tg
xd1h_m  B1AM T6  D1H D1HB VDD VSS bedsa_tg
xd1l_m  B1AM T10 D1L D1LB VDD VSS bedsa_tg
* 1Cb takes the fixed half step
xd1b_p  B1BP T10 D1B D1BB VDD VSS bedsa_tg
xd1b_m  B1BM T6  D1B D1BB VDD VSS bedsa_tg

* output and summing-node reset
* The OTA stays powered in Phi1, so the outputs are also shorted together: any
* difference left when P1 opens adds straight to the held sample.
xro_p  VOP VCM P1 P1B VDD VSS bedsa_tg
xro_m  VOM VCM P1 P1B VDD VSS bedsa_tg
xro_d  VOP VOM P1 P1B VDD VSS bedsa_tg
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
