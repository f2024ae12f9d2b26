=====================
BEDSA design review
=====================

1. Scope
========

The plan was reviewed before design by reviewers who had no part in it and saw
only the requirements and the plan. Each finding below gives the failing case,
its severity, the fix taken into the design (or the reason for none) and the
bench, row or run that covers it. Findings R1 to R15 come from the first review
and S1 to S5 from a second reading of the plan. A row marked pending names the
entry of ``signoff/pending`` that keeps it open.

2. Findings of the first review
===============================

The first review worked concrete cases through the plan at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mid-rail switches at ss_cold, 1.08 V: a plain transmission gate near
       0.6 V is far above the 500 ohm budget.
     - high
     - Input switches are bootstrapped (``bedsa_bootsw``, gate at the input
       plus VDD). The VCM, DAC and reference switches are transmission gates
       in this first cut, sized for the typical corner.
     - staircase and settling rows at ss_cold, pending ``switch_ron_ss_cold``
   * - R2
     - The comparator inputs rejoin the OTA output at 12 ns with the DAC step
       and kick it.
     - high
     - The settling bench loads the MDAC with the real comparator bank and its
       switching, and the preamplifier input capacitance is held below 30 fF
       a side.
     - ``residue_settling``
   * - R3
     - The staircase CPU time could pass 30 minutes a run.
     - high
     - No forced small maximum step, lean drivers, logic in d_cosim, only
       the outputs and supplies saved. The CPU time is measured and given in
       the README. It is about 32 minutes, so the aim is not met yet.
     - staircase CPU time in the README, pending ``staircase_cpu``
   * - R4
     - Logic power is missing from the power row.
     - medium
     - ``staircase.power_mw`` adds the routed logic's power from the flow's
       report to the simulated power, and is not given while that report is
       missing.
     - ``power``, pending until the flow exists
   * - R5
     - A gain change within Phi1, and the first codes after reset.
     - medium
     - GAIN is registered at the start of Phi1 only. DVALID stays low for the
       first two conversions after reset.
     - logic testbench and reset test (pending ``logic_bench``)
   * - R6
     - An undecided latch at the capture edge gives an unknown bit.
     - high
     - Each latch drives a transistor SR latch that holds a definite level
       until the next strobe, read by a bridge with one threshold at VDDD/2.
     - staircase rows, pending ``metastability_run``
   * - R7
     - The fine strobe gets only 200 ps of held input before the next
       auto-zero moves the comparator inputs.
     - medium
     - The track switches open at 20 ns and the comparator input capacitors
       hold the residue. The coarse auto-zero starts at 21 ns.
     - staircase rows, conversion timing
   * - R8
     - R1 worked out: about 10 kohm per switch at ss_cold, 12 mV left of a
       300 mV DAC step at 7.8 ns.
     - high
     - As R1. The gate drive is never above VDD relative to the channel.
       The fixed-level switches are not bootstrapped yet.
     - settling and staircase rows at ss_cold, pending ``switch_ron_ss_cold``
   * - R9
     - OTA input pair headroom at a 0.6 V input common mode, ss_cold.
     - high
     - The summing node runs at 0.3 V (V03 from ``bedsa_bias``) with a PMOS
       input pair and NMOS summing-node switches.
     - ``residue_settling``, ``phase_margin`` at ss_cold
   * - R10
     - The next Phi1 reverses the inputs of latches still regenerating.
     - high
     - As R7. The comparator bench has a case where the input reverses
       200 ps after the strobe.
     - comparator bench reversal figure
   * - R11
     - About 47 flip-flops at 1 GHz draw 1.7 to 2 mW.
     - medium
     - Capture and output registers are enabled only at their slot, so that
       only the counter and phase registers toggle every edge. The power row
       adds the flow's report.
     - ``power``
   * - R12
     - The AC stability benches have no valid operating point.
     - medium
     - The loop bench takes its operating point from a transient and
       checks the size of its differential step before it prints a margin.
     - ``phase_margin``, ``cm_phase_margin``
   * - R13
     - CI time does not close with twelve staircase-length runs.
     - high
     - The staircase bench sets minutes = 45. The 15-minute hold is not met
       yet (about 32 CPU minutes), and the ff_cold staircase passed 45
       minutes with eight runs sharing the cores.
     - staircase CPU time in the README, pending ``staircase_cpu``
   * - R14
     - A second estimate of the logic power, 1.3 mW.
     - medium
     - As R11.
     - ``power``
   * - R15
     - The comparator offset ceiling for the DNL yield is about 2.5 mV, not
       3 mV.
     - medium
     - The comparator is designed to 2 mV with 2.5 mV as its ceiling. The
       3 mV limit stays.
     - ``comparator_offset``, ``dnl_yield``

3. Findings of the second review
================================

The second reading found the cases below. Each was checked against the design
as built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Phi1 resets the OTA outputs and the summing nodes to fixed levels, so
       the OTA offset reaches the residue multiplied by 1/beta (about 5.6 at
       gain 4). A 3 mV offset shifts the codes by 1.3 LSB.
     - high
     - Not fixed yet. The offset storage in Phi1 and a seeded run of the
       zero-input residue are open.
     - pending ``ota_offset_storage``
   * - S2
     - Strobe to capture leaves 1 ns, and 50 ps bridge delays hide real
       logic delay.
     - high
     - The coarse strobe moves to 9 ns with capture at 11 ns, and the fine
       capture to 22 ns. Each logic output reaches the analog side of the
       co-simulation at its routed clock-to-output for the corner (typical
       at tt, slow at ss_hot and ss_cold, fast at ff_cold), written by the
       staircase bench from the flow's report.
     - conversion timing, the staircase rows
   * - S3
     - The comparators alone may load the OTA with 0.45 pF, against a 0.3 pF
       design load.
     - high
     - The OTA is designed for 0.6 pF a side, and the loop bench carries the
       full comparator load.
     - ``phase_margin``
   * - S4
     - The summing node must reset to 0.3 V, but the plan ties it to 0.6 V and
       has no 0.3 V source.
     - high
     - The summing-node side of Cf and the idle top plates reset to V03,
       which ``bedsa_bias`` makes on chip. Every MDAC bench uses it.
     - ``residue_settling``, staircase rows
   * - S5
     - The power row leaves out the logic.
     - medium
     - As R4.
     - ``power``

4. Findings on the first cut
============================

The first whole-converter cut was read as netlists, benches and run figures,
and the cases below were found. Figures are from the schematic. A row marked
pending names the entry of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Mid-rail transmission gates at the slow corners. At ss_cold the VCM,
       DAC, output-reset, tap and track gates reach 10 to 30 kohm, no
       comparator decides, the residue is 35.3 mV off and the staircase 20.2
       LSB.
     - high
     - No transmission gate between 0.4 and 0.8 V. Each such switch is one
       NMOS device (``bedsa_bsw``): signal-following bootstraps for the input
       and track switches (``bedsa_bootsw``, ``bedsa_trkboot``), a boosted
       line for each fixed-level control line (``bedsa_boost``, charged from
       VDD and VCM), plain NMOS at V03. Every comparator now decides at
       ss_cold.
     - slow-corner rows, ``device_stress``, ``metastability``, ``make ron``
   * - R17
     - Codes 0 and 63 are 1.17 LSB off at tt at every gain.
     - high
     - Traced on the first cut to a DAC step 2.2% short, fine auto-zero taps
       9 to 11 mV off after the auto-zero kick, preamplifier memory of the
       held sample and a held sample 1% low. With the new comparators and
       the reworked OTA the staircase reads 0.50 LSB at tt at gains 1, 2 and
       4 in the CI run on the schematic core, as an ideal quantizer does.
     - ``staircase_typical``
   * - R18
     - CI time with a separate model staircase.
     - high
     - The lock takes the agreement from the staircase run itself. The
       staircase with the model's block runs takes 37 to 42 CPU minutes in
       the CI run, with eight cores loaded.
     - pending ``staircase_cpu``
   * - R19
     - The phase margin from the overshoot of a small step reads 74.9 deg for
       any loop without overshoot.
     - medium
     - Loop gain in AC from a checked operating point at gain 1 with the
       comparator load, as the Blackman return ratio of the OTA's
       transconductance from two shunt injections. The step stays as a cross-
       check.
     - ``phase_margin``, ``cm_phase_margin``
   * - R20
     - The OTA offset is not stored.
     - high
     - The first-stage loads are auto-zeroed in Phi1. Their gates hold on
       300 fF behind a 3u switch, so that the hold pole stays above the
       first-stage node and the storage settles within Phi1 at every corner
       (with 860 fF it swung from conversion to conversion at the slow
       corners).
     - ``residue_offset``, pending (CI run: sigma 3.55 mV, 3 of 30 seeds
       outside 6.25 mV, from 10 before)
   * - R21
     - The held output common mode sits 78 mV below VCM at tt.
     - medium
     - A switched-capacitor CMFB reset to VREF in Phi1, now working at every
       corner. The charge of the storage switch leaves the common mode 83 to
       151 mV low (loop bench, schematic), so the row is still missed; the
       low output stays above 0.4 V.
     - ``output_common_mode``, pending
   * - R22
     - Block benches drive the switches from hand-typed copies of the timing.
     - medium
     - ``benches/phases.py`` writes the sequencer's controls, simulated in
       Icarus, as the subcircuit ``bedsa_phases`` for every gain and coarse
       code, with a hold and a start offset. The settling bench runs nine
       conversions on it; the loop, zero-input residue, comparator and
       stress benches still type their controls.
     - ``tests/test_phases.py``, ``residue_settling``, pending
       ``bench_phases``
   * - R23
     - The leaf schematics are grids of net labels, and two are written by a
       program.
     - low
     - Every leaf schematic is drawn as a circuit, with wires, signal left
       to right and supplies at top and bottom, each with its sizes' reasons.
       The schematic writer is removed, and each redrawn cell netlists to the
       same devices and nets as before.
     - netlist comparison at the redraw
   * - R24
     - The DAC draws its charge from taps 10 and 6.
     - high
     - Measured as the DAC passes it, T10 - T6 at the end of Phi3 against
       its settled value: 0.04, 0.21, 0.18 and 0.01 mV at tt, ss_hot,
       ss_cold and ff_cold in the CI run. Both taps still move 3.3 to 4.6 mV
       together when the DAC gates rise, which the differential MDAC
       rejects. Boosters take no charge from the taps.
     - ``settling.tap_error_mv`` and ``settling.tap_common_mv``
   * - R25
     - CPU time of six staircases and the extraction.
     - medium
     - Trapezoidal integration. A sine clock halved the time but made the
       co-simulation report time reversals, so the pulse clock stays.
     - pending ``staircase_cpu``
   * - R26
     - Codes flagged valid before the converter has settled after reset.
     - medium
     - DVALID stays low for eight conversions after reset, and the datasheet
       requires RST_N to stay low until 2 us after VDD and VDDD reach 1.08 V.
       The whole-converter power-up run with a 1 us ramp marks only codes
       within 1 LSB at ss_cold and ff_cold (datasheet, section 3.3).
     - staircase rows, ``make powerup``
   * - R27
     - The fine thermometer count sits inside the strobe-to-capture window.
     - medium
     - The raw bits are registered at capture, the count and add-one run as
       a declared multicycle path, and DOUT is registered at slot 5.
     - ``logic_failures``, ``setup_slack``, ``hold_slack``
   * - R28
     - The staircase rows pass at tt and ff_cold on the schematic core only;
       with the extracted core they fail there too.
     - high
     - Open: the core's static error, listed under core_residue_settling.
     - pending ``mdac_layout``, ``staircase_gain4``
