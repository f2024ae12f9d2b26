==================
BEDSA design notes
==================

1. Design failures
==================

Each failure met while the first cut was designed is listed below with its
cause and its fix. Figures are from the schematic (xschem netlists, kit
devices, estimated wire loads) at the corner named, unless said otherwise.

1.1 MDAC and OTA
----------------

The OTA and the MDAC switch network met the failures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Output common mode railed at 1.2 V with the CMFB acting on the NMOS
       first-stage loads.
     - The inverting second stage turned that into positive common-mode
       feedback.
     - A separate PMOS pair, steered by the CMFB node, feeds the first-stage
       outputs, which is non-inverting.
   * - Still railed after the move.
     - The steering range (20 uA) was below the PMOS and NMOS unit-current
       skew, worsened by the width effect of 6 um fingers against 1 um units.
     - Every mirror is built from fingers of the unit width, and the
       common-mode tail is 65 uA.
   * - The switched-capacitor CMFB converged slowly.
     - Cs at half of Ccm moved the stored level a third of the way a cycle.
     - Cs = 2 Ccm.
   * - VBP dropped 60 mV and V03 rose 100 mV after each P1 edge.
     - The output-stage PMOS gates and drains hung on the shared VBP line.
     - A local 50 uA PMOS diode with 1 pF biases the output stage.
   * - With the first OTA, the held sample read 0.146 V for 0.349 V (tt, gain 4).
       The OTA outputs were 185 mV apart at the end of Phi1.
     - The OTA stays on in Phi1 and amplifies the summing-node difference.
       Its output current wins over the 1.2 kohm reset gates, and the
       difference left when P1 opens adds straight to the held sample.
     - A P1 switch across the first-stage outputs inside the OTA, and a
       switch across VOP and VOM in the MDAC. The difference fell to 3 mV and
       the residue read 49.3 mV for 48.8 mV ideal.
   * - The loop bench's operating point failed.
     - Summing and CMFB nodes reach only capacitor plates and open switches.
     - The operating point comes from a transient (``optran``).
   * - V03 took 7 ns to recover from a 30 fC kick.
     - 40 uA follower on 2 pF.
     - 80 uA follower on 1.5 pF, 2.9 ns at tt.
   * - The loop crossing at beta 0.18 was short of its aim with Cc 200 fF.
     - Too much compensation.
     - Cc 130 fF.
   * - The first bias current was 15 uA instead of 5 uA.
     - First guess of RS.
     - RS is a 0.5 um by 39 um rppd, about 20 kohm.

1.2 Comparators
---------------

The comparator bank met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The latch decided against a -12 mV input at tt.
     - A NAND set-reset latch loaded the two latch outputs unequally, by
       state, a hysteresis of tens of mV.
     - Inverter buffers on both latch outputs and a NOR set-reset latch.
   * - About 1 mV of offset for each 0.3 V of held voltage at tt.
     - The fine auto-zero did not settle.
     - 40 uA tail, larger tap and auto-zero switches, 20 fF input capacitors.
   * - Offset sigma near 4 mV at tt.
     - The latch alone had 14.9 mV sigma.
     - Larger latch devices, 8.9 mV alone. The bank is still near the limit
       (section 2).
   * - The tail drew 48 uA instead of 40 uA.
     - Narrow-width effect against the 1 um reference device.
     - Fingers of the reference width.
   * - 5.1 mV systematic offset at ss_hot.
     - Weak tap switches.
     - Larger switches, 1.9 mV.
   * - The comparator makes no decision at ss_cold.
     - Mid-rail transmission gates reach 10 to 30 kohm there.
     - Not fixed. The tap and track switches need bootstrapping.

1.3 Logic and drivers
---------------------

The logic, its co-simulation and the phase drivers met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Icarus warned on constant selects and a decode block retriggered
       itself.
     - The block wrote and read the same control bits.
     - The decode is written as continuous assignments.
   * - A second analysis ran with no working logic.
     - ngspice in batch mode runs the ``.tran`` card again after a run from
       the control block, and Icarus runs once a process.
     - Decks that co-simulate start the transient from the control block only.
   * - The driver delay spread 2.5 times over the corners (830 ps at ss_hot).
     - The delay came from a weak transistor's current.
     - An rppd and cap_cmim delay with a sharpening inverter.
   * - The RC delay came out at twice R times C.
     - The resistor on the source side degenerated the switch.
     - The resistor moved to the drain side.
   * - A six-transistor driver gave OUT rise edges of 213 to 347 ps.
     - A slow ramp fed the output inverter.
     - Dropped.
   * - 53 s of CPU for 125 ns of the logic bench.
     - 20 ps maximum step, and XSPICE forcing trtol to 1.
     - 100 ps step and ``xtrtol = 7``, about 21 s.

1.4 Whole converter
-------------------

The first whole-converter runs met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The staircase operating point failed after gmin and source stepping.
     - Latches, floating switched-capacitor nodes and the co-simulated logic.
     - The run starts from zero with the supplies on (``uic``), with RST_N
       held low while the bias and loops settle.
   * - The first six codes after reset were wrong (tt, gain 4).
     - The bias decoupling charges from its 5 uA unit currents, which took
       about 150 ns from power-up, longer than the 40 ns of reset.
     - RST_N is held for 200 ns.
   * - The staircase missed by 1.17 LSB at both ends of the range at every
       gain (tt), a gain error of +1.7% from a fit over all codes.
     - The 1.6 kohm ladder drew 250 uA through the 10 ohm reference sources,
       so its span was 1.25% short, and the DAC and the fine thresholds with
       it, while the held sample is absolute.
     - 400 ohm segments (6.4 kohm), 0.6 mV dropped in each source.
   * - The first DVALID code belonged to the second step.
     - RST_N rose 50 ps after a clock edge, which reached the logic later
       through the clock buffer and bridge, so a conversion started 1 ns
       early, and the steps were placed one conversion early.
     - RST_N rises halfway between edges, and the steps follow the first
       code that DVALID marks.

2. Failures met on the way to the corners
=========================================

The failures below were met while the transmission gates were replaced, the
OTA offset storage was added and the benches were reworked. Figures are from
the schematic at the corner named.

2.1 Switches and boosters
-------------------------

The boosted lines and the bootstraps met the failures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first booster left its line at VDD (1.21 V at tt, 50 fF).
     - INB fell before IN rose, so the CB bottom floated when CB met the
       line and was kicked to -0.49 V, and the recharge PMOS returned the
       lift charge to VDD.
     - MN1D, on a delayed inverse of IN, holds the bottom through the kick,
       and the lift goes only through MN4, gated by the line.
   * - An early lift device gated by IN made the line 1.7 ns late at
       ss_cold.
     - As the CB bottom rose, the device lost its drive, so MP2's gate could
       not fall.
     - The early lift was removed.
   * - The delay inverter's node reached 1.67 V at ff_cold.
     - IN edges coupled into it through a 0.3u/2u NMOS.
     - A minimum inverter into a cap_cmim.
   * - The input bootstrap's CB bottom was pulled to -0.32 V at ff_cold.
     - The same floating-bottom kick as in the booster.
     - MAD on a delayed EN.
   * - The booster's CB bottom still kicked 0.14 V below ground at ff_cold,
       so MN5 saw 1.45 V between gate and source.
     - MN1D (3u) was too weak for the charge that CB hands to the line.
     - MN1D 8u.
   * - The phase drivers overshot both rails by 0.14 to 0.17 V.
     - Sized for transmission-gate loads of 50 fF, they now drive a few
       booster gates, and a fast IN edge kicked OUTB through M5 and M8 while
       only the 0.5u keeper M6 held it.
     - A light driver (M5 4u, M6 2u, output 3u/2u) for the boosted and
       switch lines, and a strong one (``bedsa_drvs``) for STROBE and AZ.
   * - One booster on each tap line left it at VDD + 0.36 V, and the fine
       auto-zero left 2.2 to 3.0 mV of systematic offset at ss_cold.
     - Eighteen 1u tap switches and the wire on one booster.
     - One booster for each side of each tap line.

2.2 OTA
-------

The offset storage and the new common-mode feedback met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With diode-connected loads in Phi1 the zero-input residue read -18
       and +19 mV on two seeds.
     - The first stage showed about 2.7 times its offset in Phi1, and the
       second stage drove that against the output reset.
     - SC2 shorts the cascode sources in Phi1, and the loads are cascoded.
   * - About 0.5 mV of offset was left after storage.
     - The first-stage level moved between Phi1 and Phi2 at a first-stage
       gain of about 10.
     - MK cascodes and longer MR devices.
   * - The output common mode sat 24 to 47 mV low.
     - The load-gate switch put 2.2 mV onto GP, and the CMFB steering was
       weak.
     - 0.3u switch and 860 fF hold capacitor.
   * - The common mode rose by 41 mV after MCS was widened.
     - MCS's gate capacitance cut the Ccm divider on CMC to 0.4.
     - MCS back to 8u, Ccm 40 fF.
   * - VREF drifted by tens of mV.
     - Charge sharing from the CMC reset on 200 fF behind 60 kohm.
     - CVR 600 fF.
   * - The loop bench's operating point was wrong.
     - The boosters' capacitor tops float at DC, so the bottom-plate
       switches were off, and 1 Gohm pins let leakage move the nodes.
     - The bench pins the booster tops, with 10 Mohm paths.
   * - The common-mode loop gain never crossed unity.
     - The product of forward and return ratios counted the Ccm
       feed-through as gain.
     - The Blackman return ratio of the transconductance.

2.3 Comparators
---------------

The comparator bank met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The offset followed the held sample at ss_cold (+1.97 mV for +0.3 V,
       -1.97 mV for -0.3 V, without mismatch).
     - The 1.75 ns fine auto-zero started from a 310 mV swing on GP-GM and
       settled with 0.26 ns at a 40 uA tail.
     - 100 uA tail. This was the systematic offset at ss_hot.
   * - Only 0.32 of the input reached GP with 12 fF input capacitors.
     - The pair's gate and Miller capacitance.
     - 45 fF with a 6u pair. The spread on eight seeds at ss_cold fell from
       2.66 to 2.31 mV.
   * - A larger latch raised the systematic offset to 1.8 mV without a
       smaller spread.
     - Its own mismatch and load.
     - Dropped.
   * - A seeded comparator run took 160 CPU seconds.
     - A 97-conversion trip-point staircase, and an operating point from
       floating preamplifier inputs.
     - Bisection over 8 one-conversion probes, each run starting inside
       auto-zero: about 29 s.
   * - The decision-time measure failed after ``reset``.
     - Vectors made after an analysis vanish at ``reset``.
     - Every loop variable is declared before the first analysis.

2.4 Whole converter and benches
-------------------------------

The whole-converter runs and the benches met the failures below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A staircase took 32 CPU minutes.
     - The pulse clock forces four breakpoints every nanosecond, each
       followed by steps of a few ps.
     - Not fixed. A 1 GHz sine clock with trapezoidal integration cut a
       360 ns slice of the first cut from 257 s to 135 s with the same codes
       as gear at reltol 1e-4 (584 s), but the co-simulation then reported
       time reversals, which void a run. Trapezoidal integration with the
       pulse clock gives 243 s, so the staircase stays far over 15 minutes.
   * - Trapezoidal integration with trtol 14 moved the first codes by one.
     - Too loose a truncation error.
     - trtol stays at 7.
   * - Codes 0 and 63 sat 0.6 LSB inward at tt (first cut).
     - The DAC step was 2.2% short (1.4% with ideal taps, the rest from tap
       error at the end of Phi3), the fine auto-zero sampled taps still
       9 to 11 mV off after the auto-zero kick, the preamplifiers carried
       the held sample into Phi3, and the held sample was 1% low.
     - Partly. With the new comparators codes 0 and 63 are within 0.5 LSB
       at tt, but the DAC step, the tap error and the OTA gain are open.
   * - The first seven conversions after reset were wrong at tt.
     - Lines that are high through reset are never boosted, and the offset
       storage and common-mode loop need several conversions after reset.
     - DVALID stays low for eight conversions after reset.
   * - The bias start-up figure read 1.0 us with a bias stuck at zero
       current.
     - A dead bias is also within 5% of its final value.
     - The bench fails a unit current below 1 uA.

3. Failures met closing the slow corners
========================================

The failures below were met while the OTA, the bias and the logic were
brought to work at ss_hot and ss_cold. Figures are from the schematic, from
runs of the settling deck and of probe copies of it that save inner nodes,
unless said otherwise.

3.1 Bias and OTA
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - At ss_hot and ss_cold the residue settled to 0 to 2 mV instead of
       94 mV, and the outputs sat at a rail in Phi2 and Phi3.
     - In Phi1 the load-gate storage formed a loop with the first-stage
       node (an integrator, about 0.25 ns) and the 0.3u switch into 860 fF
       (about 3.4 ns). With the hold pole that far below, each Phi1 moved
       GP past its balance, so GP swung by 80 mV from one conversion to the
       next and the first stage never balanced.
     - SLP 3u into 300 fF (about 0.15 ns), so the first-stage node is the
       dominant pole of the storage loop and GP settles within Phi1.
   * - Starting from zero, VBN rose to 0.6 V and VBP fell to 0.2 V at the
       slow corners, about three times the bias current, and recovered over
       microseconds.
     - About 3 pF of preamplifier and OTA gates hung on branches of 5 uA
       (1/gm near 20 kohm), and the auto-zero and strobe edges kicked them
       through the gate-drain capacitance faster than the diodes restored
       them.
     - The bias branches carry four units (20 uA), and the comparator bank
       decouples VBP and VBN with 1 pF each.
   * - The CMC reset left CMC 240 mV above VREF at ss_cold, and the output
       common mode settled 440 mV low.
     - VREF sat near 0.42 V, where a P1 gate at 1.08 V barely turns the
       reset switch on, and each reset pumped VREF up further.
     - VREF near 0.2 V from 20 uA into 10 kohm, with a 1u reset switch.
   * - VCAS moved by 60 to 100 mV between Phi1 and Phi3.
     - The cascode gates on VCAS kicked a 5 uA, 44 kohm node.
     - 20 uA into 10 kohm, and 1 pF on VCAS.
   * - The summing-node level sat near 0.4 V at the slow corners, and the
       tail device fell into triode at 1.08 V.
     - V03 of 0.3 V plus a 0.65 V source-gate drop of the input pair left
       0.1 V across the tail.
     - V03 near 0.25 V.
   * - The held output common mode sits 100 to 140 mV low at every corner.
     - The 3u storage switch puts 11 to 19 mV onto GP and GM when Phi1
       ends, about 15 uA a side, and the CMFB pair steers only part of it.
       Doubling the CMFB pair and Ccm gained 17 mV at tt.
     - Open. The output swing still fits (the low output stays above
       0.4 V); the storage switch's charge needs a dummy or a storage point
       the CMFB can correct.

3.2 Logic
---------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The routed logic drew 7.65 mW at the typical corner with the
       testbench's activity, more than the converter's whole 5 mW.
     - About 80 flip-flops clocked every cycle at 1 GHz (5.24 mW of internal
       power) and a clock tree over all of them (2.14 mW).
     - A parity bit and a Johnson pair counter count the slots, and the
       control, capture and output registers sit behind four kit clock
       gates, each opened only at the edges where its group changes:
       1.61 mW.
   * - With the controls decoded from the counter, they left the logic
       between 0.64 and 1.25 ns after the clock at the slow corner.
     - One gate level of decode with unequal loads; a 0.6 ns spread lets a
       control that must fall before its partner rises come after it,
       which the drivers' 200 ps of non-overlap cannot cover.
     - Every control and the strobe is a register again, on the gated
       clocks, with each corner's outputs held to a 0.2 ns window by
       minimum and maximum output delays (0.190 ns slow, 0.076 ns fast).
   * - Setup missed by 0.194 ns at the slow corner, and hold by 0.024 ns
       at the fast corner.
     - Control outputs against their window, and a fast path into the
       output group.
     - Hold delay cells on the edge decodes. The sampling group's gate
       enable still misses setup by 0.022 ns (open).

3.3 MDAC core layout
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first whole core was 1,250 um long, with 274 fF on each output
       and 330 to 424 fF on each bottom-plate net.
     - Every block in one row south of the array, every net on one long
       channel.
     - Switches at their bottom-plate exits west of the array, boosters
       beside their switches, the OTA east next to the summing nodes and
       outputs: 68,109 um2, outputs 118 to 134 fF, bottom plates 63 to
       77 fF.
   * - The extracted core's residue settled to 136 mV instead of 94 mV at
       tt.
     - P1 coupled 7.3 fF to D1M and 0.2 fF to D1P, P1H coupled unequally
       into the hold nodes, and VOP coupled 11 fF to D1M.
     - Switch rows reordered for equal coupling on both sides: 0.91 mV at
       tt on the two-conversion bench.
   * - The extracted core gives no residue at ss_cold and 59.6 mV for
       94 mV at ss_hot.
     - Not traced. The extracted first-stage nodes (126 fF), outputs
       (134 fF) and P1H line (59 fF) are far above the schematic's
       estimates, which the OTA and the P1 booster were sized for.
     - Open. The converter's configuration keeps the core's schematic.

4. Failures met on the slow-corner staircase, timing and CPU
============================================================

The failures below were met in this cut. Figures are from the schematic,
from probe copies of the settling and staircase decks that save inner nodes,
unless said otherwise.

4.1 Whole converter and benches
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - At ss_hot the staircase reads about 0.8 LSB low in the lowest
       coarse segment and high in the highest (1.17 LSB at worst, CI run),
       and 1.83 LSB at ss_cold.
     - Traced at ss_hot on the first 17 steps (staircase deck cut to
       700 ns, residue saved). The residue at the fine strobe is 1.5 mV
       above its ideal value at code 0 and 8 mV below it at code 10, a
       residue that grows about 8% short of its step. The held sample is
       1.5% low at a 260 mV output (the OTA's gain falls at that swing at
       1.08 V), and the residue still moves 3.6 mV/ns when TRK falls,
       with a time constant of about 1.45 ns. The OTA's GBW is 456 and
       491 MHz at ss_cold and ss_hot against 616 at tt and 777 at
       ff_cold (model block runs of the CI run), and the staircase error
       follows it, because the bias resistor and the Miller capacitors
       both move the wrong way at the wcs passives.
     - Open. The OTA needs more GBW and more gain at full swing at the slow
       corners, within the power left (0.7 mW at tt).
   * - With each logic output delayed by its routed clock-to-output, the
       staircase reads 14.17 LSB at ss_hot and 11.83 LSB at ss_cold (CI run),
       its codes scattered by up to 14 codes, while tt and ff_cold stay at
       0.50 LSB.
     - The routed delays. The CI run's ss_cold staircase deck cut to its
       first 17 steps, run again after the CI run with every output delay set
       to 1 ps and nothing else changed, gives codes within 1.83 LSB (0 0 0 1
       2 2 3 4 4 5 6 6 6 8 8 9 10), and with the routed delays the CI run's
       broken codes (0 0 0 0 0 0 1 0 0 2 2 0 0 0 0 5 0). At the slow corner
       the controls and the strobe leave 0.75 to 0.93 ns after the clock
       edge, while the raw comparator bits are still captured two edges
       after the strobe's edge, so the driver, latch decision and set-reset
       latch have about 1.1 ns, against the plan's 1.05 ns budget.
     - Open. Capturing the raw bits one edge later is the first thing to try.
   * - The tap error read 3.1 to 4.2 mV at the end of Phi3 at every corner.
     - The figure took the worse of T10 and T6 alone. Both taps rise by 18
       to 27 mV when the DAC lines' boosted gates turn on at 12.8 ns and
       return with the ladder's common mode (about 3.6 ns at ss_hot), but
       T10 - T6, which is all that the differential DAC passes to the
       residue, is 99.51 mV at the end of Phi3 against 99.71 mV settled
       at ss_hot.
     - The settling bench prints the error of T10 - T6 as tap_error_mv and
       the taps' common-mode shift as tap_common_mv. The common mode is
       left, because the MDAC rejects it.
   * - The fine auto-zero was suspected of sampling the taps after the DAC
       lines had moved them.
     - At ss_hot AZ opens at 12.1 ns, the fine input switches are off by
       12.6 ns and the DAC gates rise at 12.7 ns, so the DAC does not reach
       the sampled pairs. Preamplifier 3 still held 23.4 mV against 25.3 mV
       of T9 - T8, its inputs not quite settled on the taps when AZ opened.
     - None for the order. The 1.9 mV left on the pair is open.
   * - The staircase still takes 37 to 42 CPU minutes (CI run).
     - Of 482 s for the first 500 ns at tt, 426 s is device evaluation over
       69,406 Newton iterations at 14,790 accepted and 2,479 rejected time
       points. The clock alone sets 26 points a nanosecond through reset,
       and converting adds 6.
     - Not fixed. KLU in place of Sparse gives 462 s for the same slice
       (7% less). The sine clock of section 2.4 voids the co-simulation.
   * - With the first-stage tail raised to cut the residue settling at
       ss_hot (attempt on the OTA's speed), the output common mode moved.
     - Settling bench at ss_hot with the drawn core's switch-side wiring
       added: 10.9 mV with the 40u tail, 6.3 mV with 60u, 4.5 mV with 80u
       and 3.4 mV with 100u (the output sources raised with it gave 7.2 mV).
       With 100u the loop bench read -45 mV of output common mode at
       ss_cold and -37 mV at ff_cold, and the storage dummies retuned to 3u
       spread it over -7 to +30 mV, beyond the 20 mV row.
     - Not taken. The OTA keeps its 40u tail; its speed at the slow corners
       is open.

4.2 OTA
-------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The held output common mode sat 83 to 151 mV low.
     - P1H lags P1 by 0.2 to 0.3 ns and falls slowly, so the load-gate
       storage switches are still closed while the P1 edge disturbs D1P and
       CMC, and then open with their own channel charge. GP and GM lose
       11 to 18 mV, about 8 mV of output common mode for each.
     - Partly. Dummy switches SDP and SDM (2.2u/0.13u, both ends on GP or
       GM) on a local inverse of P1 whose slow pull-up rises after P1H has
       opened the storage. Tuned on a core that carried the drawn wiring as
       estimates, they gave -1.4, -0.4, +4.2 and +0.5 mV at tt, ss_hot,
       ss_cold and ff_cold, but those estimates were taken out again, and
       the CI run reads -33, -27, -22 and -38 mV. On the CI core 2.6u gives
       -15.7 and -14.8 mV at tt and ff_cold, 3.0u +2.1 and +9.3 mV, and 2.8u
       -6.8, -6.6, -3.3 and -2.7 mV at the four corners, but with 2.8u and
       3.0u the loop bench's operating-point check reads 10.8 and 11.7 mV at
       ff_cold against its 10 mV gate, because the DC operating point of the
       AC run carries none of the dummies' charge. That check needs the held
       GP and GM levels before the width can move. A CMC switch on P1H
       (-136 mV), SLP on the early Phi1 (-66 mV), SC2 on P1H (-102 mV), a
       4 fF coupling capacitor (+25 mV at tt, about 15 mV apart over the
       corners) and a 4u dummy (+62 mV) were tried first.
   * - The zero-input residue still spreads beyond 6.25 mV over seeds.
     - On seed 3 the residue is -0.37 mV with no OTA mismatch and -2.03 mV
       with only the input pair matched, so about a fifth of the input
       pair's offset is left after storage. The cause is not found.
     - Open.

4.3 MDAC core layout
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The extracted core gave no residue at ss_cold and 59.6 mV for 94 mV
       at ss_hot.
     - One booster drove P1H to five switch gates and 59 fF of wire, so P1H
       reached 1.26 V at ss_cold against 1.43 V in the schematic, the
       output reset stopped at 0.505 V, and in Phi3 the outputs ran to the
       rail while the input pair's tail left saturation. CMC also carried
       19.4 fF to P1, whose falling edge kicked the stored common mode. At
       1.2 V the same extraction settled to 0.40 mV.
     - A second P1 booster drives P1R to the three output resets, and the
       CMC reset switch moved into the common-mode block (CMC 49 fF, 2.2 fF
       to P1): 1.32, 1.94, 0.03 and 1.06 mV at tt, ss_hot, ss_cold and
       ff_cold on the extracted core, with finals of 104 to 106 mV for 94.
       Area 72,150 um2.
   * - With the OTA's storage dummies drawn, the extracted core's residue
       ends 108 to 123 mV for 94 mV (CI run), beyond the bench's 20 mV
       check at tt, ss_cold and ff_cold.
     - P1BD couples 2.29 fF to GP and 1.58 fF to GM, and D1P 2.88 fF to GP
       against 2.18 fF from D1M to GM. A second row order with the inverter
       between the dummies made it worse (3.59 against 1.70 fF).
     - Open. The hold nodes need tracks placed symmetrically about P1BD
       and the first-stage nodes.
   * - Raising the schematic's wire estimates toward the extraction broke
       the converter's settling row at ss_cold.
     - The extracted totals taken to ground gave 9.3 mV, the share to
       supplies and bias lines 4.3 mV, and that share on the switch-side
       nets alone 3.9 and 4.6 mV at ss_cold and ss_hot. To ground the
       totals overstate what the drawn core does, which settles within
       2 mV extracted.
     - The estimates stay. The converter's rows move to the extracted core
       once the OTA is faster at the slow corners.

4.4 Logic
---------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The sampling group's clock-gate enable missed setup by 0.022 ns at
       the slow corner.
     - The kit's platform setting lets the resizer swap a cell only for one
       of the same footprint, so the decode into the enable stayed at its
       smallest drive. A registered enable, decoded a cycle early, loaded
       the counter bits and missed by 0.06 to 0.15 ns.
     - The flow allows other footprints: setup +0.0145 ns slow and
       +0.100 ns fast, hold +0.0052 ns, logic power 1.618 mW, control
       windows 0.173 ns slow and 0.069 ns fast.
