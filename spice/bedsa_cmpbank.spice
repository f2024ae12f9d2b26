*------------------------------------------------------------------------------
* bedsa_cmpbank.spice   nine preamplifiers, interpolation and fifteen latches
*------------------------------------------------------------------------------

.subckt bedsa_cmpbank VDD VDDD VSS VCM VRP VRM T3 T5 T6 T7 T8 T9 T10 T11 T13 VBN VBP
+ TRK TRKB AZC AZCB AZF AZFB AZ AZB STROBE STROBEB
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* AZ and STROBEB are not used: the auto-zero switches are PMOS alone and the
* latches clock on STROBE only.

*------------------------------------------------------------------------------
* Switch lines
*------------------------------------------------------------------------------
* Each tap line has one booster for each side, because nine 1u gates and the
* wire on one booster hold its level near VDD + 0.35 V, too low to settle the
* fine auto-zero at ss_cold. The capacitors are estimated wire loads.
Xtrkp  VRP TRKP TRK TRKB VDD VSS bedsa_trkboot
Xtrkm  VRM TRKM TRK TRKB VDD VSS bedsa_trkboot
Xazfp  AZF AZFB AZFP VCM VDD VSS bedsa_boost
Xazfm  AZF AZFB AZFM VCM VDD VSS bedsa_boost
Xazcp  AZC AZCB AZCP VCM VDD VSS bedsa_boost
Xazcm  AZC AZCB AZCM VCM VDD VSS bedsa_boost
Cwtrkp TRKP VSS 15f
Cwtrkm TRKM VSS 15f
Cwazfp AZFP VSS 15f
Cwazfm AZFM VSS 15f
Cwazcp AZCP VSS 15f
Cwazcm AZCM VSS 15f

* Bias decoupling at the bank
* Eighteen 18u/1 loads on VBP and nine 20u/1 tails on VBN take gate kicks from
* every auto-zero and strobe edge, so each line gets 1 pF here.
xcdbp VDD VBP cap_cmim w=25.8u l=25.8u m=1
xcdbn VBN VSS cap_cmim w=25.8u l=25.8u m=1

*------------------------------------------------------------------------------
* Preamplifiers, threshold (fine tap pair) then coarse tap pair
*------------------------------------------------------------------------------
* -100 mV
Xpre0 VDD VSS VRP VRM T6 T10  T6 T10  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P0 M0 bedsa_preamp
* -75 mV
Xpre1 VDD VSS VRP VRM T7 T10  T3 T13  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P1 M1 bedsa_preamp
* -50 mV
Xpre2 VDD VSS VRP VRM T7 T9   T5 T11  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P2 M2 bedsa_preamp
* -25 mV
Xpre3 VDD VSS VRP VRM T8 T9   T7 T9   VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P3 M3 bedsa_preamp
* +0 mV
Xpre4 VDD VSS VRP VRM T8 T8   T8 T8   VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P4 M4 bedsa_preamp
* +25 mV
Xpre5 VDD VSS VRP VRM T9 T8   T9 T7   VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P5 M5 bedsa_preamp
* +50 mV
Xpre6 VDD VSS VRP VRM T9 T7   T11 T5  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P6 M6 bedsa_preamp
* +75 mV
Xpre7 VDD VSS VRP VRM T10 T7  T13 T3  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P7 M7 bedsa_preamp
* +100 mV
Xpre8 VDD VSS VRP VRM T10 T6  T10 T6  VBN VBP TRKP TRKM AZFP AZFM AZCP AZCM AZB P8 M8 bedsa_preamp

*------------------------------------------------------------------------------
* Interpolation, midpoints of neighbouring preamplifiers
*------------------------------------------------------------------------------
Xint0 P0 M0 P1 M1 PI0 MI0 VSS bedsa_interp
Xint1 P1 M1 P2 M2 PI1 MI1 VSS bedsa_interp
Xint2 P2 M2 P3 M3 PI2 MI2 VSS bedsa_interp
Xint3 P3 M3 P4 M4 PI3 MI3 VSS bedsa_interp
Xint4 P4 M4 P5 M5 PI4 MI4 VSS bedsa_interp
Xint5 P5 M5 P6 M6 PI5 MI5 VSS bedsa_interp
Xint6 P6 M6 P7 M7 PI6 MI6 VSS bedsa_interp
Xint7 P7 M7 P8 M8 PI7 MI7 VSS bedsa_interp

*------------------------------------------------------------------------------
* Latches, Qj decides at (j - 8) * 12.5 mV
*------------------------------------------------------------------------------
Xlat1  VDDD VSS PI0  MI0  STROBE Q1  bedsa_latch
Xlat2  VDDD VSS P1   M1   STROBE Q2  bedsa_latch
Xlat3  VDDD VSS PI1  MI1  STROBE Q3  bedsa_latch
Xlat4  VDDD VSS P2   M2   STROBE Q4  bedsa_latch
Xlat5  VDDD VSS PI2  MI2  STROBE Q5  bedsa_latch
Xlat6  VDDD VSS P3   M3   STROBE Q6  bedsa_latch
Xlat7  VDDD VSS PI3  MI3  STROBE Q7  bedsa_latch
Xlat8  VDDD VSS P4   M4   STROBE Q8  bedsa_latch
Xlat9  VDDD VSS PI4  MI4  STROBE Q9  bedsa_latch
Xlat10 VDDD VSS P5   M5   STROBE Q10 bedsa_latch
Xlat11 VDDD VSS PI5  MI5  STROBE Q11 bedsa_latch
Xlat12 VDDD VSS P6   M6   STROBE Q12 bedsa_latch
Xlat13 VDDD VSS PI6  MI6  STROBE Q13 bedsa_latch
Xlat14 VDDD VSS P7   M7   STROBE Q14 bedsa_latch
Xlat15 VDDD VSS PI7  MI7  STROBE Q15 bedsa_latch

.ends bedsa_cmpbank
