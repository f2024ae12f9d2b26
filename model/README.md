# BEDSA converter model

## 1. Design

The model converts one sample at a time with the equations of the circuit.
Both sides of the MDAC are computed on their own, from the capacitor values of
that side, and the residue is their difference. The sample is held as
Vh = (Cs/Cf) Vin / (1 + 1/(A0 beta)), with beta = Cf / (Cs + Cf + Cp), and
settles with tau = 1 / (2 pi GBW beta). The coarse comparators see Vh 5 ns into
Phi2. In Phi3 the 4C, 2C and 1Ca bottom plates move to tap 10 or tap 6 by the
bits of N, 1Cb takes tap 10 on the p side, and the residue settles for 8 ns from
its Phi2 value at 12 ns. The fifteen fine thresholds are the fine tap pairs of
the preamplifiers, with the odd latches on the interpolated midpoints. The code
is 8N + F.

`converter.py` holds the equations, `blocks.py` runs the block decks in
`decks/` and turns their results into parameters, and `benches/model_bench.py`
and `benches/staircase.py` use both. No value of the circuit is typed into the
model; every parameter is simulated at the corner being judged.

## 2. Parameters

The parameters and the runs that give them are listed below. Every run
includes the corner's header and the cells that signoff netlists.

| Parameter                        | Run                     | Method                                                     |
|----------------------------------|-------------------------|------------------------------------------------------------|
| Unit groups, Cf, summing wires   | `decks/caparray.sp`     | AC currents at 1 MHz into each bottom plate and output     |
| Ladder taps T1 to T15            | `decks/references.sp`   | operating point with 10 ohm reference sources              |
| Interpolation weight             | `decks/references.sp`   | midpoint of two unequal levels, each side                  |
| OTA A0, GBW, input capacitance   | `decks/ota.sp`          | open-loop AC in the gain-4 array, nine preamplifier inputs on each output |
| OTA output noise                 | `decks/ota.sp`          | .noise, closed loop at beta of gain 4, from 1 MHz up, x2 in power |
| Sampled noise                    | `decks/sampling_noise.sp` | .noise of the frozen summing-node charge over Cf         |
| Comparator noise                 | `decks/preamp_noise.sp` | .noise of the charge stored in fine auto-zero, x2 in power |
| Comparator offset sigma          | `benches/comparator.sp` | 20 seeded runs with the kit's mismatch sections            |
| Capacitor unit mismatch          | netlist                 | 1% over the square root of the unit area in um2 (kit model) |

## 3. Figures

The model bench prints the figures below at ss_hot and ss_cold. The staircase
bench prints agreement_lsb, the worst code difference between the transistor
staircase and the model on the same 96 steps, with the model's parameters from
the same corner.

| Figure        | Definition                                                            |
|---------------|-----------------------------------------------------------------------|
| dnl_yield_pct | share of 200 seeded instances with every DNL of codes 1 to 62 within 0.9 LSB |
| sndr_db       | SNDR that 95% of the instances meet, 24.597 MHz at -0.09 dBFS, gain 4 |
| sfdr_db       | SFDR that 95% of the instances meet, same record                      |

DNL is taken from the transition levels of a noiseless ramp of 16384 points,
against the mean code width between T1 and T63. The sine is coherent (2015
cycles in 4096 samples) and unwindowed, with fresh noise at every conversion.

## 4. Limits of the model

The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis. The model does not contain slewing, charge injection, the tap
kick of the DAC and the comparator auto-zero, the OTA's stored offset, the
input network's bandwidth or the common-mode loop. The OTA parameters come from
an operating point at which the bench holds the outputs at VCM, so a common
mode that collapses in the switched circuit is not seen by the model. The
comparator run gives the preamplifier and latch offset together, and each latch
threshold gets that whole sigma on its own, which spreads neighbouring
thresholds the most.
