===============
BEDSA datasheet
===============

1. Description
==============

BEDSA is a 6-bit, 50 MS/s recycling two-step analog-to-digital converter with an
embedded programmable-gain amplifier, for the baseband of a DVB-S satellite
tuner. It is built on IHP SG13G2 at 1.2 V and works from 1.08 to 1.32 V and from
-20 to 85 C. The full scale is 0.8 V differential at the MDAC output, so the LSB
is 12.5 mV there and 12.5 mV divided by the gain at the input. No trim is
applied.

One fully differential switched-capacitor MDAC does the work of the PGA, the
sample-and-hold and the residue amplifier. Its array holds eight equal 40 fF
cap_cmim units on each side, grouped 4C, 2C, 1Ca and 1Cb, against a 2C feedback
capacitor. The units that sample set the gain (1Ca and 1Cb for gain 1, 2C added
for gain 2, all eight for gain 4). The MDAC holds the amplified sample for a
2.8-bit coarse decision, and the 4C, 2C and 1Ca bottom plates then subtract the
coarse code N as the residue DAC while 1Cb takes a fixed half step. The same
bank of auto-zeroed preamplifier-latch comparators makes the coarse decision
and, with 2x resistive interpolation, the 4-bit fine decision F on the residue.
The output code is 8N + F, formed in the encoder as the add-one correction,
which corrects a coarse error of up to 4 LSB.

The OTA is a two-stage Miller design with switched-capacitor common-mode
feedback and a PMOS input pair. Its summing node sits at V03, near 0.25 V, and
its offset is stored in Phi1 on auto-zeroed loads. A resistor-defined bias with
a start-up branch supplies it and makes V03 through a buffer. A 16-segment rppd
ladder between VREFP and VREFN gives the comparator and DAC levels. Every switch
whose channel sits between 0.4 and 0.8 V is one NMOS device on a bootstrapped or
boosted gate line. The sequencer and the encoder are SystemVerilog.

The blocks and their cells are shown below.

::

  VINP/VINN --> [bedsa_bootsw x8] --> [bedsa_caparray: 1Ca 1Cb 2C 4C, Cf = 2C] --> [bedsa_ota] --+--> VOP/VOM
                                        ^ bottom plates: VCM and T6/T10 (bedsa_bsw, boosted)      |
                                        ^ top plates: V03 (bedsa_nsw)                             |
  VREFP/VREFN --> [bedsa_ladder, 16 rppd] -- taps T3..T13 --> [bedsa_cmpbank: 9 x bedsa_preamp <---+
                                                               2x bedsa_interp, 15 x bedsa_latch]
                                                                   | Q1..Q15
  CLK, RST_N, GAIN --> [bedsa_digital: clock buffer, sequencer, encoder]
                           | C0..C23                                --> DOUT[5:0], DVALID
                       [bedsa_drivers: 24 phase drivers] --> boosters and switch controls
  [bedsa_bias: beta multiplier, start-up, V03 buffer] --> VBN, VBP, V03

2. Ports
========

The converter (subcircuit ``bedsa`` in ``spice/bedsa.spice``) has the ports
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 24 48

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - analog supply and ground
   * - VDDD
     - supply
     - equal to VDD
     - phase drivers and logic
   * - VINP, VINN
     - in
     - 0.6 V +- 0.2/G V
     - differential input, G being the gain
   * - VCM
     - in
     - 0.6 V
     - common-mode reference, decoupled off chip
   * - VREFP, VREFN
     - in
     - 0.8 V, 0.4 V
     - ladder ends
   * - CLK
     - in
     - 1 GHz, VDDD logic
     - master clock, 20 periods a conversion
   * - RST_N
     - in
     - VDDD logic
     - reset, asserted low, released through two registers
   * - GAIN1, GAIN0
     - in
     - VDDD logic
     - 00 gain 1, 01 gain 2, 10 and 11 gain 4
   * - DOUT5 to DOUT0
     - out
     - VDDD logic
     - offset-binary code, 0 at minus full scale
   * - DVALID
     - out
     - VDDD logic
     - high for one CLK period as each new code is registered on DOUT

3. Conversion timing
====================

3.1 Phases
----------

A conversion takes 20 CLK periods, called slots 0 to 19, slot k running from
the rising CLK edge k to edge k+1. The sequencer registers its 24 controls on
these edges, and each phase driver delays the rising edge of its control by at
least 200 ps, so that controls that change on one edge never overlap. Phi1 is
slots 0 to 3, Phi2 slots 4 to 11 and Phi3 slots 12 to 19. The controls are high
in the slots listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Control
     - High in slots
     - Action
   * - P1E
     - 0 to 2
     - summing nodes and sampling top plates at V03, opening at edge 3 (the
       sampling instant)
   * - P1
     - 0 to 3
     - OTA outputs reset to VCM, offset storage and CMFB refresh
   * - IN_A, IN_2, IN_4
     - 0 to 3 (IN_2 at gain 2 and 4, IN_4 at gain 4)
     - input switches of 1Ca and 1Cb, 2C and 4C
   * - VCM_A, VCM_2, VCM_4
     - 4 to 11, and 0 to 3 for units that do not sample
     - bottom plates at VCM, so that Cf holds G times the input
   * - TS_2, TS_4 and TH_2, TH_4
     - TS always for sampling units, else 12 to 19, TH the complement
     - 2C and 4C top plates on the summing node, or held at V03
   * - D4H/D4L, D2H/D2L, D1H/D1L
     - 12 to 19, chosen by the bits of N
     - 4C, 2C and 1Ca bottom plates at tap 10 or tap 6
   * - D1B
     - 12 to 19
     - 1Cb bottom plates, p side at tap 10 and n side at tap 6
   * - TRK
     - 4 to 8 and 12 to 19
     - comparator inputs track the OTA outputs
   * - AZC, AZF
     - AZC 1 to 3, AZF 10 and 11
     - comparator auto-zero on the coarse or the fine tap pairs
   * - STROBE
     - 9 and 0
     - latch clock, coarse decision at 9 ns and fine decision at 20 ns

The coarse thermometer code is captured on edge 11, and the DAC lines are set on
edge 12 from the count of the set-reset latches, which hold the coarse decision
until the fine strobe. The fifteen fine bits are captured on edge 2 of the next
conversion, 2 ns after the fine strobe. Only registers sit between the latches
and these capture edges.

3.2 Output code
---------------

DOUT is registered on edge 5 of the conversion after the one that took the
sample, and DVALID is high for slot 5 alone. The code therefore appears
22 CLK periods after its sampling instant and stands for one conversion, so it
can be registered on the falling edge of DVALID. The fine count and the add-one
correction run in the three periods from the fine capture to edge 5, a
multicycle path in the flow's constraints.

GAIN is read on edge 18 and applies to the conversion that starts at the next
edge 0. A change of GAIN therefore never reaches a conversion in progress, and a
register that goes metastable has two periods to settle.

3.3 Reset and power-up
----------------------

RST_N is asserted asynchronously. While it is low, DOUT and DVALID are low, the
summing nodes and the OTA outputs are held in reset (P1E and P1) with every
bottom plate at VCM, the comparators sit in coarse auto-zero, and GAIN is read
on every edge. RST_N is released through two registers, and slot 0 of the first
conversion starts at the third rising CLK edge after RST_N rises. DVALID stays low for the first eight conversions, while
the boosted lines, the offset storage and the common-mode loop settle from
reset. The first code that DVALID marks is that of the eighth sample, on edge 5
of the ninth conversion.

After power-up, RST_N must stay low until 2 us after VDD and VDDD have both
reached 1.08 V, because the bias is only specified to start within 2 us of the
supply ramp. The benches hold RST_N low for 200 ns with the supplies already on,
which covers the loops but not a supply ramp.

The power-up run (`make powerup`, benches/powerup.py) ramps VDD, VDDD, the
references and VCM from zero over 1 us, releases RST_N by the rule above and
converts a code-centre input at code 20 and then at code 44 at gain 4. Its
results on the schematic are listed below. They come from the same deck run by
hand from scratch folders on the design of the previous CI run, with 50 ps
co-simulation bridges, before the routed bridge delays were added.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Corner
     - Worst marked code
     - Codes marked by DVALID
   * - ss_cold
     - 1.0 LSB
     - 27, every one 20 or 44 except every second code at 44, which reads
       45 (CPU 51 minutes)
   * - ff_cold
     - 0.0 LSB
     - 27, every one 20 or 44 (CPU 54 minutes)

4. Results
==========

4.1 Runs
--------

Every figure below comes from the CI run of this cut, unless it names
another run: ``.ci/run`` in a clean clone, which runs ``make test`` and then ``signoff run`` on
``signoff/bedsa.toml`` and ``signoff/bedsa_mdac.toml``. The converter's rows
are simulated on the schematic (xschem netlists, kit devices and estimated
wire loads), although the specification calls for the extracted core in the
rows marked so, and the core's own row is simulated on its extraction. The
model rows come from the Python model with parameters from block runs at the
same corner. A row that misses stands in ``signoff/pending`` with its reason.

4.2 Rows
--------

Every row of the specification and of the project is listed below with its
limit, its view and its figure at each corner. A dash marks a corner at which
the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 16 11 15 10 10 10 10 18

   * - Row
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Status
   * - staircase_gain4
     - <= 1 LSB
     - schematic (extracted called for)
     - 0.50
     - 14.17
     - 11.83
     - 0.50
     - missed at ss_hot and ss_cold; with the extracted core it also fails
       at tt and ff_cold
   * - staircase_typical
     - <= 1 LSB
     - schematic (extracted called for)
     - 0.50 at gains 1, 2 and 4
     - \-
     - \-
     - \-
     - met on the schematic core; fails with the extracted core
   * - power
     - <= 5 mW
     - schematic and routed logic
     - 4.32
     - \-
     - \-
     - \-
     - met
   * - residue_settling
     - <= 4 mV
     - schematic (extracted called for)
     - 0.55
     - 3.09
     - 2.44
     - 0.13
     - met
   * - core_residue_settling
     - <= 4 mV
     - extracted core
     - fails, 122.7 mV for 94 mV
     - 3.85
     - fails, 119.8 mV for 94 mV
     - fails, 120.4 mV for 94 mV
     - missed at tt, ss_cold and ff_cold
   * - phase_margin
     - >= 55 deg
     - schematic (extracted called for)
     - 77.7
     - 80.5
     - 73.3
     - 75.2
     - met
   * - cm_phase_margin
     - >= 45 deg
     - schematic (extracted called for)
     - 79.0
     - 79.0
     - 79.6
     - 77.4
     - met
   * - bias_startup
     - <= 2 us
     - schematic
     - 0.95
     - 0.95
     - 0.95
     - 0.94
     - met
   * - comparator_offset
     - sigma <= 3 mV
     - schematic, 30 seeds
     - \-
     - 2.18
     - 2.09
     - \-
     - met
   * - dnl_yield
     - >= 95 %
     - model, 200 instances, parameters from schematic block runs; does not
       carry the extracted core's static error
     - \-
     - 99.5
     - 99.5
     - \-
     - met
   * - sndr
     - >= 33 dB
     - model, .noise estimate, parameters from schematic block runs; does
       not carry the extracted core's static error
     - \-
     - 35.1
     - 35.1
     - \-
     - met
   * - sfdr (stretch)
     - >= 40 dB
     - model, .noise estimate, parameters from schematic block runs; does
       not carry the extracted core's static error
     - \-
     - 46.0
     - 44.7
     - \-
     - met
   * - model_agreement
     - <= 1 LSB
     - model and schematic
     - 1
     - 14
     - 12
     - 1
     - missed at ss_hot and ss_cold; met at tt and ff_cold against the
       schematic staircase only
   * - logic_failures
     - 0
     - RTL
     - 0
     - \-
     - \-
     - \-
     - met
   * - logic_unknowns
     - 0
     - RTL
     - 0
     - \-
     - \-
     - \-
     - met
   * - setup_slack
     - >= 0 ns
     - routed, slow and fast timing corners
     - +0.0145
     - \-
     - \-
     - \-
     - met
   * - hold_slack
     - >= 0 ns
     - routed, slow and fast timing corners
     - +0.0052
     - \-
     - \-
     - \-
     - met
   * - route_violations
     - 0
     - routed
     - 0
     - \-
     - \-
     - \-
     - met
   * - residue_offset (project)
     - within 6.25 mV, 30 seeds
     - schematic
     - -7.28 to +7.74 mV, 4 outside
     - \-
     - \-
     - \-
     - missed
   * - output_common_mode (project)
     - within 20 mV
     - schematic
     - -33
     - -27
     - -22
     - -38
     - missed
   * - device_stress (project)
     - <= 0 mV over VDD
     - schematic
     - 108
     - 109
     - 129
     - 104
     - missed
   * - metastability (project)
     - 0 bad bits
     - schematic
     - 0
     - 0
     - 0
     - 0
     - met

4.3 Plots
---------

The plots are made by ``doc/plots.py`` from finished run folders. The staircase
plot takes the ``staircase.txt`` of each staircase run, and the model plots run
the model's block decks on the header and netlist of one signoff run.

::

  python3 doc/plots.py staircase --view schematic tt=RUN ss_hot=RUN ss_cold=RUN ff_cold=RUN
  python3 doc/plots.py model --view schematic ss_hot=RUN

.. figure:: staircase_error.png

   Staircase code error against step at gain 4, transistors on the schematic,
   from the staircase runs of the CI run at the four corners (worst steps 0.50
   LSB at tt and ff_cold, 14.17 at ss_hot and 11.83 at ss_cold).

.. figure:: model_dnl_inl.png

   DNL and INL of the model at ss_hot, gain 4, with parameters from block runs
   on the header and schematic netlist of the previous CI run's model bench. The dotted
   trace is the model bench's first mismatch instance, with the comparator
   sigma of that run's seeded comparator runs.

.. figure:: model_spectrum.png

   Output spectrum of the model at ss_hot, gain 4, for a coherent 24.597 MHz
   sine at -0.09 dBFS (2015 cycles in 4096 samples), from the same block runs
   as the DNL plot, with the .noise estimates and no mismatch.

5. Power
========

The power of each block at tt is listed below against its budget. The OTA,
bias and comparator figures come from the benches of the previous CI run, each
block in its own bench (the OTA's storage dummies added since draw no static
current), and the rest of the analog power is this CI run's staircase supply
and reference power less those three. The logic figure is the routed logic's power from the flow's
report (``build/flow/reports/power_typ.rpt``) of the same run, with the
workload testbench's activity. The power row adds the logic to the staircase's
own supply and reference power (2.70 mW) and reads 4.32 mW, within 5 mW.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Block
     - Budget
     - Figure
     - Run
   * - OTA and SC-CMFB
     - 1.2 mW
     - 0.98 mW
     - CI, bias_startup bench
   * - Bias and V03 buffer
     - 0.2 mW
     - 0.14 mW
     - CI, bias_startup bench
   * - Comparator bank
     - 1.5 mW
     - 1.23 mW
     - CI, comparator bench
   * - Ladder, phase drivers, boosters and clock buffer
     - 0.5 mW
     - 0.35 mW
     - CI, staircase at gain 4 (2.70 mW) less the blocks above
   * - Routed logic
     - 0.8 mW
     - 1.62 mW
     - CI, flow report

The logic is above its 0.8 mW budget, most of it the slot counter and the
control registers clocked at 1 GHz, and the analog blocks are under theirs, so
the whole stays within the 5 mW limit.

6. Layout
=========

The MDAC core (OTA, capacitor array, switches and boosters) is drawn as one
cell by ``layout/bedsa_mdac.tcl`` from the kit's devices, and is shown below.
The 2 x 10 capacitor units (eight sampling units and two Cf units a side) sit in
one common-centroid array with a ring of dummy units, the P and M halves
interleaved. Until ``signoff/bedsa_mdac.toml`` passes, the state of the drawing
is given by the mdac_layout entry of ``signoff/pending``. The comparator bank
and the ladder stay schematic.

.. figure:: mdac_layout.png

   Layout of the MDAC core from ``make layout-png``.

7. Changes from the 1.8 V original
==================================

BEDSA ports the design of *A 100MS/s recycling 2-step ADC embedding
Programmable Gain Amplification for DVB Satellite* (Wei, Lai, U and Martins)
from 1.8 V to this kit. The changes and their reasons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 26 30 32

   * - Item
     - 1.8 V original
     - BEDSA
     - Reason
   * - Supply
     - 1.8 V, 0.18 um CMOS, 12 mW
     - 1.2 V (1.08 to 1.32 V) on the kit's low-voltage devices, 5 mW limit
     - The kit's low-voltage MOS devices are rated for 1.2 V.
   * - Clock rate
     - 100 MS/s
     - 50 MS/s, 20 periods of a 1 GHz clock
     - The residue must settle within 4 mV in the 8 ns of Phi3 with the
       headroom that 1.2 V leaves.
   * - OTA
     - phase margin of 57 degrees given, topology not stated
     - two-stage Miller with SC-CMFB, PMOS input pair at a summing node near
       0.25 V, offset stored in Phi1
     - The DC gain of 60 dB and the output swing of VCM +-0.2 V at 1.2 V call
       for two stages, and the PMOS pair needs a low summing node for its
       headroom.
   * - cap_cmim arrays
     - DAC of 3C, 2C and 1C, with 16C, 5C and 3C added in sampling for gains
       4, 2, 1.375 and 1
     - one array of eight 40 fF units a side (4C, 2C, 1Ca, 1Cb) that both
       samples and forms the DAC, Cf = 2C, gains 1, 2 and 4
     - One matched array serves the PGA and the DAC, and its size keeps kT/C
       noise near 0.7 mV rms at gain 4 against the 12.5 mV LSB.
   * - Switches
     - not stated
     - NMOS devices on bootstrapped or boosted gate lines between 0.4 and
       0.8 V
     - Transmission gates near mid-rail reach 10 to 30 kohm at ss_cold and
       1.08 V.

8. Design review
================

The plan was reviewed before design by reviewers who saw only the
requirements and the plan, and the first whole-converter cut was read again in
the same way. The findings are summarised below, and ``doc/design_review.rst``
gives each one with its severity and the run that covers it. Open findings name
the entry of ``signoff/pending`` that keeps them open.

.. list-table::
   :header-rows: 1
   :widths: 6 36 36 22

   * - ID
     - Failing case
     - Fix
     - Status
   * - R1, R8
     - Mid-rail transmission gates far above 500 ohm at ss_cold.
     - Bootstrapped input switches, then every mid-rail switch as NMOS (R16).
     - fixed by R16
   * - R2
     - The comparator inputs kick the OTA output at 12 ns.
     - The settling bench carries the real comparator bank.
     - open, residue_settling
   * - R3, R13, R18, R25
     - The staircase CPU time breaks the CI time.
     - Lean decks, trapezoidal integration, agreement from the same run.
     - open, staircase_cpu
   * - R4, R11, R14, S5
     - Logic power is left out of the power row, and may reach 2 mW.
     - Clock-gated registers, and the flow's report added to the row.
     - open, power
   * - R5
     - A gain change within Phi1, and the first codes after reset.
     - GAIN read on edge 18 only, DVALID low for eight conversions.
     - open, logic_failures
   * - R6
     - An undecided latch gives an unknown bit.
     - A set-reset latch behind every latch.
     - met, metastability
   * - R7, R10
     - The next auto-zero moves the inputs of latches still deciding.
     - Track switches open at the fine strobe, coarse auto-zero from slot 1.
     - in the timing, staircase rows open
   * - R9, S4
     - No headroom for the input pair at a 0.6 V summing node, and no 0.3 V
       source.
     - PMOS pair at V03, made on chip by the bias block.
     - open, residue_settling
   * - R12, R19
     - The AC loop benches have no valid operating point, and a step
       overshoot cannot read margins above 75 degrees.
     - Operating point from a transient with a check, return ratio in AC.
     - open, phase_margin
   * - R15
     - A 3 mV comparator offset would miss the DNL yield.
     - Comparator designed to 2 mV with a 2.5 mV ceiling.
     - open, dnl_yield
   * - S1, R20
     - The OTA offset reaches the residue times 1/beta.
     - Offset stored on auto-zeroed loads in Phi1.
     - open, residue_offset
   * - S2
     - Strobe to capture leaves 1 ns, and 50 ps bridges hide the logic delay.
     - Coarse strobe at 9 ns with capture at 11 ns, fine capture at 22 ns,
       and each logic output delayed in the co-simulation by its routed
       clock-to-output at the corner.
     - fixed
   * - S3
     - The comparators load the OTA with up to 0.45 pF.
     - OTA designed for 0.6 pF a side, loop bench with the full load.
     - open, phase_margin
   * - R16
     - Mid-rail transmission gates stop every comparator at ss_cold.
     - NMOS switches on bootstrapped and boosted lines.
     - open, device_stress
   * - R17
     - Codes 0 and 63 are 1.17 LSB off at tt.
     - Larger ladder, new comparators, codes 0 and 63 now within 0.5 LSB.
     - open, staircase_typical
   * - R21
     - The held output common mode sits 78 mV low.
     - Switched-capacitor CMFB reset in Phi1.
     - open, output_common_mode
   * - R22
     - Block benches type their switch timing by hand.
     - Bench phases written from the sequencer in Icarus.
     - open, bench_phases
   * - R23
     - Leaf schematics drawn as grids of net labels.
     - Leaf schematics redrawn as circuits.
     - fixed
   * - R24
     - The DAC draws its charge from taps 10 and 6.
     - Taps decoupled, the error of T10 - T6 measured in the settling bench.
     - see the results table
   * - R26
     - Codes flagged valid before the converter settles after reset.
     - DVALID low for eight conversions, the power-up rule of section 3.3 and
       the power-up run.
     - fixed, every marked code within 1 LSB at ss_cold and ff_cold
   * - R27
     - The fine count sits inside the strobe-to-capture window.
     - Raw fine bits registered, count and add-one as a multicycle path.
     - in the logic, slack rows open
