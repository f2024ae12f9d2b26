* ==============================================================================
* bedsa_drivers.spice   Break-before-make drivers for the switch phases
* ==============================================================================

.subckt bedsa_drivers VDDD VSS C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23
+ P1E P1EB P1 P1B INA INAB IN2 IN2B IN4 IN4B VCMA VCMAB
+ VCM2 VCM2B VCM4 VCM4B TS2 TS2B TS4 TS4B TH2 TH2B TH4 TH4B
+ D4H D4HB D4L D4LB D2H D2HB D2L D2LB D1H D1HB D1L D1LB
+ D1B D1BB TRK TRKB AZC AZCB AZF AZFB AZ AZB STROBE STROBEB

* The strobe and auto-zero lines carry fifteen latch tails and eighteen PMOS
* gates, so they take the strong driver.
xp1e    C0   P1E    P1EB    VDDD VSS bedsa_drv
xp1     C1   P1     P1B     VDDD VSS bedsa_drv
xina    C2   INA    INAB    VDDD VSS bedsa_drv
xin2    C3   IN2    IN2B    VDDD VSS bedsa_drv
xin4    C4   IN4    IN4B    VDDD VSS bedsa_drv
xvcma   C5   VCMA   VCMAB   VDDD VSS bedsa_drv
xvcm2   C6   VCM2   VCM2B   VDDD VSS bedsa_drv
xvcm4   C7   VCM4   VCM4B   VDDD VSS bedsa_drv
xts2    C8   TS2    TS2B    VDDD VSS bedsa_drv
xts4    C9   TS4    TS4B    VDDD VSS bedsa_drv
xth2    C10  TH2    TH2B    VDDD VSS bedsa_drv
xth4    C11  TH4    TH4B    VDDD VSS bedsa_drv
xd4h    C12  D4H    D4HB    VDDD VSS bedsa_drv
xd4l    C13  D4L    D4LB    VDDD VSS bedsa_drv
xd2h    C14  D2H    D2HB    VDDD VSS bedsa_drv
xd2l    C15  D2L    D2LB    VDDD VSS bedsa_drv
xd1h    C16  D1H    D1HB    VDDD VSS bedsa_drv
xd1l    C17  D1L    D1LB    VDDD VSS bedsa_drv
xd1b    C18  D1B    D1BB    VDDD VSS bedsa_drv
xtrk    C19  TRK    TRKB    VDDD VSS bedsa_drv
xazc    C20  AZC    AZCB    VDDD VSS bedsa_drv
xazf    C21  AZF    AZFB    VDDD VSS bedsa_drv
xaz     C22  AZ     AZB     VDDD VSS bedsa_drvs
xstrobe C23  STROBE STROBEB VDDD VSS bedsa_drvs

.ends bedsa_drivers
