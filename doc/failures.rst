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
