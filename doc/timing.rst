=======================
BEDSA conversion timing
=======================

1. Phases
=========

A conversion takes 20 CLK periods. The slot count is a parity bit and a
five-bit Johnson pair counter. Each control and the strobe is a register in
one of three clock-gated groups (sampling, holding, comparator), each group
clocked only at the edges where one of its controls changes, so every control
leaves the logic on a clock-to-Q edge within one window of about 0.2 ns. Each
phase driver delays the rising edge of its control by at least 200 ps, so that
a control that rises on the same edge as another falls never overlaps it. The
controls are high in the slots listed below, slot k running from k to k+1 ns.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Control
     - High in slots
     - Switches
   * - p1e
     - 0 to 2 (opens at 3 ns, the sampling edge)
     - summing nodes and sampling top plates to V03
   * - p1
     - 0 to 3
     - OTA outputs to VCM and to each other, first-stage short, SC-CMFB refresh
   * - in_a, in_2, in_4
     - 0 to 3, in_2 at gain 2 and 4, in_4 at gain 4
     - bootstrapped input switches of 1Ca and 1Cb, 2C, 4C
   * - vcm_a, vcm_2, vcm_4
     - 4 to 11, and 0 to 3 for units that do not sample
     - bottom plates to VCM
   * - ts_2, ts_4
     - always for sampling units, else 12 to 19
     - 2C and 4C top plates to the summing node
   * - th_2, th_4
     - the complement of ts_2 and ts_4
     - 2C and 4C top plates held at V03
   * - d4h/d4l, d2h/d2l, d1h/d1l
     - 12 to 19, by the coarse bits b2, b1, b0
     - bottom plates to T10 or T6 (the n side opposite)
   * - d1b
     - 12 to 19
     - 1Cb bottom plates, p side to T10 and n side to T6
   * - trk
     - 4 to 8 and 12 to 19
     - comparator input capacitors on the OTA outputs
   * - azc, azf, az
     - azc 1 to 3, azf 10 to 11, az both
     - comparator inputs on coarse or fine tap pairs, preamplifier auto-zero
   * - strobe
     - 9 and 0
     - latch clock, coarse at 9 ns and fine at 20 ns

The raw coarse bits are registered on the edge that starts slot 11, with no
logic between the latches and the registers, and the DAC lines are loaded at
slot 12 from the count of the latch outputs, a path declared over three
periods from the coarse strobe. The raw fine bits are registered on the edge
that starts slot 2 of the next conversion, 2 ns after the fine strobe, while
the set-reset latches hold them. The thermometer counts and the add-one run
over the next cycles as a declared multicycle path, and DOUT is registered on
the edge that starts slot 5, with DVALID high for that period. The latency is
22 CLK periods from the sampling edge. Slot 0 of the first conversion starts on
the third rising edge after RST_N rises, DVALID stays low for the first eight
conversions after reset, and GAIN is taken on the edge that starts slot 18 for
the next conversion.

In the whole-converter co-simulation every logic output waits for its own
routed clock-to-output at the corner being run (the flow's typical timing at
tt, slow at ss_hot and ss_cold, fast at ff_cold), so the controls reach the
drivers as the routed block gives them.

RST_N must stay low until 2 us after VDD and VDDD reach 1.08 V, the bias
start-up limit. The eight blanked conversions cover the offset storage and the
common-mode loops after the bias has settled.

2. Comparator coding
====================

The residue is the OTA's differential output. Nine preamplifiers k = 0 to 8
sample, in fine auto-zero, tap pairs whose difference is (-100 + 25k) mV, and
2x resistive interpolation gives 15 latches Q1 to Q15 at (j - 8) x 12.5 mV. In
coarse auto-zero, preamplifiers 1, 2, 3, 5, 6 and 7 take the pairs for -250,
-150, -50, +50, +150 and +250 mV, and Q2, Q4, Q6, Q10, Q12 and Q14 give the
coarse thermometer code. N is its count and F the count of all 15 fine
latches. DOUT = 8N + F, formed as upper bits N + F[3] and lower bits F[2:0].
The ladder taps are Tk = VREFN + k x 25 mV.

The tap pairs (p side, n side) are listed below.

.. list-table::
   :header-rows: 1

   * - Preamplifier
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Fine
     - T6, T10
     - T7, T10
     - T7, T9
     - T8, T9
     - T8, T8
     - T9, T8
     - T9, T7
     - T10, T7
     - T10, T6
   * - Coarse
     - as fine
     - T3, T13
     - T5, T11
     - T7, T9
     - as fine
     - T9, T7
     - T11, T5
     - T13, T3
     - as fine
