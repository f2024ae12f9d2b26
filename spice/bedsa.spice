* ==============================================================================
* bedsa.spice   BEDSA converter top level
* ==============================================================================

.include bedsa_mdac.spice
.include bedsa_cmpbank.spice
.include bedsa_drivers.spice
.include bedsa_digital.spice

.subckt bedsa VDD VDDD VSS VINP VINN VCM VREFP VREFN CLK RST_N GAIN1 GAIN0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* references and bias
xbias    VDD VSS VBN VBP V03 bedsa_bias
xladder  VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS bedsa_ladder

* MDAC: sample, gain, residue
xmdac  VDD VSS VINP VINN VCM V03 T6 T10 VBN VBP VOP VOM
+ P1E P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB VCM2 VCM2B VCM4 VCM4B
+ TS2 TS4 TH2 TH4 D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB D1B D1BB
+ bedsa_mdac

* coarse and fine comparators
xcmp  VDD VDDD VSS VCM VOP VOM T3 T5 T6 T7 T8 T9 T10 T11 T13 VBN VBP
+ TRK TRKB AZC AZCB AZF AZFB AZ AZB STROBE STROBEB
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ bedsa_cmpbank

* sequencer, encoder and phase drivers
xlogic  VDDD VSS CLK RST_N GAIN1 GAIN0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ bedsa_digital
xdrv  VDDD VSS
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ P1E P1EB P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB VCM2 VCM2B VCM4 VCM4B
+ TS2 TS2B TS4 TS4B TH2 TH2B TH4 TH4B D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB
+ D1B D1BB TRK TRKB AZC AZCB AZF AZFB AZ AZB STROBE STROBEB
+ bedsa_drivers

.ends bedsa
