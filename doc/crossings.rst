=========================
BEDSA corner crossings
=========================

1. Runs
=======

Each block's shortest bench was run once at the three corner crossings that
the specification's ranges allow, outside CI, by ``signoff sim`` on
``signoff/extra/bedsa_extra.toml`` without mismatch (``make crossings`` runs
the same set). The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs

2. Figures
==========

The figures below are from the schematic, on the design of the commit that
added this page. Every block kept working and every row that its bench
carries was met, except the held output common mode, which is missed at every
corner as it is at the specification's own corners.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
   * - bias_startup: start-up time
     - at most 2 us
     - 0.93 us
     - 0.93 us
     - 0.94 us
   * - bias_startup: unit current
     - at least 1 uA
     - 7.05 uA
     - 4.38 uA
     - 4.32 uA
   * - bias_startup: V03
     - about 0.25 V
     - 272 mV
     - 171 mV
     - 204 mV
   * - comparator: decision time at 1 mV
     - under 0.8 ns
     - 0.37 ns
     - 0.62 ns
     - 0.24 ns
   * - comparator: metastable bad bits
     - 0
     - 0
     - 0
     - 0
   * - comparator: bank power
     - 
     - 1.43 mW
     - 0.91 mW
     - 1.24 mW
   * - mdac_loop: phase margin
     - at least 55 deg
     - 77.3 deg
     - 73.3 deg
     - 78.4 deg
   * - mdac_loop: common-mode phase margin
     - at least 45 deg
     - 77.4 deg
     - 76.3 deg
     - 81.7 deg
   * - mdac_loop: output common mode
     - within 20 mV
     - -126.9 mV
     - -97.0 mV
     - -129.6 mV
   * - settling: residue error
     - at most 4 mV
     - 0.18 mV
     - 0.33 mV
     - 1.00 mV
   * - settling: tap error
     - at most 0.3 mV
     - 2.54 mV
     - 2.49 mV
     - 5.68 mV

The comparator bench's offset figure is a bisection without mismatch here
(plus or minus 0.05 mV), so it says nothing about the offset row. The output
common mode and the tap error are open at every corner and stay in
``signoff/pending``.
