# BEDSA

BEDSA is a 6-bit, 50 MS/s recycling two-step analog-to-digital converter with an
embedded programmable-gain amplifier, for the baseband of a DVB-S satellite tuner,
on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). One fully differential
switched-capacitor MDAC samples the input, amplifies it by 1, 2 or 4, holds it for
a 2.8-bit coarse decision and then forms the residue. The gain is set by how many
of the eight cap_cmim units sample, and the same array, grouped 4C/2C/1C/1C
against a 2C feedback capacitor, subtracts the coarse decision as the residue DAC.
One bank of auto-zeroed preamplifier-latch comparators makes the coarse decision
and, with resistive interpolation, the 4-bit fine decision. No trim is applied.

```
 VINP/VINN --> [bedsa_bootsw x8] --> [bedsa_caparray: 1Ca 1Cb 2C 4C, Cf = 2C] --> [bedsa_ota] --+--> VOP/VOM
                                       ^ bottom plates: VCM and T6/T10 (bedsa_bsw, boosted)      |
                                       ^ top plates: V03 (bedsa_nsw)                             |
 VREFP/VREFN --> [bedsa_ladder, 16 rppd] -- taps T3..T13 --> [bedsa_cmpbank: 9 x bedsa_preamp <---+
                                                              2x bedsa_interp, 15 x bedsa_latch]
                                                                  | Q1..Q15
 CLK, RST_N, GAIN --> [bedsa_digital: clock buffer, bridges, sequencer and encoder in Icarus]
                          | C0..C23                                --> DOUT[5:0], DVALID
                      [bedsa_drivers: 24 x bedsa_drv, break-before-make] --> switch controls
 [bedsa_bias: beta multiplier, start-up, V03 buffer] --> VBN, VBP, V03
```


The results below come from the CI run of this cut (`.ci/run` in a clean
clone: `make test`, then `signoff run` on both configurations). The converter's
rows are on the schematic (kit devices, estimated wire loads), the core's own
row on its extracted layout, and the model rows from the Python model with
parameters from block runs at the same corner. Every unmet row is in
`signoff/pending`.

| Row                   | Limit           | tt         | ss_hot     | ss_cold    | ff_cold    | View      |
|-----------------------|-----------------|------------|------------|------------|------------|-----------|
| staircase_gain4       | <= 1 LSB        | 0.50       | 1.17       | 1.83       | 0.50       | schematic |
| staircase_typical     | <= 1 LSB, tt    | 0.50 at gains 1, 2 and 4 |  |       |            | schematic |
| power                 | <= 5 mW, tt     | 4.29       |            |            |            | schematic and routed logic |
| residue_settling      | <= 4 mV         | 0.53       | 2.92       | 2.29       | 0.13       | schematic |
| core_residue_settling | <= 4 mV         | 0.59       | fails (59.6 mV for 94) | fails (no residue) | 0.25 | extracted |
| phase_margin          | >= 55 deg       | 78.4       | 81.0       | 74.0       | 76.6       | schematic |
| cm_phase_margin       | >= 45 deg       | 79.3       | 79.5       | 79.6       | 78.3       | schematic |
| bias_startup          | <= 2 us         | 0.95       | 0.95       | 0.95       | 0.94       | schematic |
| comparator_offset     | sigma <= 3 mV   |            | 2.18       | 2.09       |            | schematic, 30 seeds |
| dnl_yield             | >= 95%          |            | 99.5       | 99.5       |            | model     |
| sndr                  | >= 33 dB        |            | 35.1       | 35.1       |            | model     |
| sfdr (stretch)        | >= 40 dB        |            | 46.0       | 44.7       |            | model     |
| model_agreement       | <= 1 LSB        | 1          | 1          | 2          | 1          | model and schematic |
| logic_failures, logic_unknowns | 0      | 0, 0       |            |            |            | RTL       |
| setup_slack, hold_slack | >= 0 ns       | -0.022, +0.009 (slow and fast timing corners) | | |      | routed    |
| route_violations      | 0               | 0          |            |            |            | routed    |

The project's own rows from the same run are listed below.

| Row                | Limit                       | tt     | ss_hot | ss_cold | ff_cold | View      |
|--------------------|-----------------------------|--------|--------|---------|---------|-----------|
| residue_offset     | every seed within 6.25 mV   | 30 seeds: sigma 3.55 mV, -6.93 to +9.15 mV, 3 outside | | | | schematic |
| output_common_mode | within 20 mV                | -119   | -94    | -83     | -151    | schematic |
| device_stress      | <= 0 mV over VDD            | 108    | 109    | 131     | 102     | schematic |
| metastability      | 0 bad bits                  | 0      | 0      | 0       | 0       | schematic |

The datasheet is `doc/datasheet.rst`. Build and run:

```
make convert    # the whole converter converts a 96-step staircase at tt, gain 4, and prints its figures
make test       # unit tests, then signoff run on every configuration (the CI command)
```

## 1. Blocks

The MDAC core is `spice/bedsa_mdac.spice` and is drawn whole by
`layout/bedsa_mdac.tcl` (`make layout`, `doc/mdac_layout.png`). The comparator
bank is `spice/bedsa_cmpbank.spice` and the top level `spice/bedsa.spice`. Leaf
cells are xschem schematics in `xschem/`, drawn as circuits with a size reason
beside each device. The sequencer and encoder are SystemVerilog in `logic/`,
routed by the kit's OpenROAD flow through `flow/flow.py`. The converter model is
in `model/`.

## 2. Ports

The converter has the ports listed below.

| Port        | Direction | Level                 | Function                                      |
|-------------|-----------|-----------------------|-----------------------------------------------|
| VDD, VSS    | supply    | 1.2 V (1.08 to 1.32)  | analog supply and ground                      |
| VDDD        | supply    | equal to VDD          | drivers and logic                             |
| VINP, VINN  | in        | 0.6 V +- 0.2/G V      | differential input                            |
| VCM         | in        | 0.6 V                 | common-mode reference, decoupled off chip     |
| VREFP/VREFN | in        | 0.8 V / 0.4 V         | ladder ends                                   |
| CLK         | in        | 1 GHz                 | master clock, 20 periods a conversion         |
| RST_N       | in        | VDDD logic            | asynchronous reset, active low                |
| GAIN[1:0]   | in        | VDDD logic            | 00 gain 1, 01 gain 2, 1x gain 4               |
| DOUT[5:0]   | out       | VDDD logic            | offset-binary code, 0 at minus full scale     |
| DVALID      | out       | VDDD logic            | high one CLK period when DOUT changes         |

## 3. Notes on the figures

1. The staircase misses at the slow corners only. At ss_hot the lower codes sit
   about 0.7 LSB low and the upper ones about 0.7 LSB high, a gain error of
   about 2% that is not traced yet; at ss_cold the worst code is step 18,
   code 10. Every other specification row of the converter on transistors is
   met at every corner it names.
2. The core's own bench on its extraction meets its row at tt and ff_cold. At
   the slow corners the extracted core fails, with extracted loads far above
   the schematic's estimates (first-stage nodes 126 fF, outputs 134 fF, P1H
   59 fF). The converter's configuration therefore still simulates the core's
   schematic.
3. The power figure is the simulated supply and reference power (2.68 mW at tt)
   plus the routed logic's 1.61 mW at the typical corner, from the flow's
   report with the workload testbench's activity.
4. Each staircase, with the model's block runs, took 37 to 42 CPU minutes in
   the CI run with eight cores loaded, against the 15-minute aim. The CI run
   took 65 minutes on eight cores (both configurations side by side).

The model's block runs at ss_hot give the OTA about 62 dB of DC gain and
470 MHz of GBW inside the gain-4 array. Its noise estimates from .noise are
0.78 mV of sampled noise, 1.55 mV from the OTA and 0.69 mV from the
comparators at the MDAC output.

Switch on-resistance from `make ron` (schematic, gate lines as built), in ohm
at ss_cold and ss_hot:

| Switch          | 0.4 V       | 0.6 V       | 0.8 V         |
|-----------------|-------------|-------------|---------------|
| input bootstrap | 303 / 327   | 337 / 356   | 376 / 390     |
| VCM line        | 124 / 138   | 294 / 277   | 2730 / 1390   |
| DAC line        | 105 / 120   | 202 / 205   | 803 / 606     |
| output reset    | 116 / 130   | 242 / 237   | 1255 / 834    |

The fixed-level switches serve 0.55 to 0.65 V only, where they meet 500 ohm;
their boosted lines stop at VDD + 0.475 V, so they are high at 0.8 V. The V03
switches (plain NMOS, VDD gate) read 1.3 to 1.4 kohm at 0.3 V.


## 4. Changes from the 1.8 V original

The design ports *A 100MS/s recycling 2-step ADC embedding Programmable Gain
Amplification for DVB Satellite* (Wei, Lai, U and Martins) to this kit. The
changes and their reasons are listed below.

| Item       | Original                                              | BEDSA                                                  | Reason                                              |
|------------|-------------------------------------------------------|--------------------------------------------------------|-----------------------------------------------------|
| Supply     | 1.8 V, 0.18 um CMOS, 12 mW                            | 1.2 V, SG13G2 low-voltage devices, 5 mW limit          | the kit's core devices                              |
| Clock rate | 100 MS/s                                              | 50 MS/s, 20 periods of a 1 GHz clock                   | 8 ns residue settling with 1.2 V headroom           |
| OTA        | phase margin of 57 degrees given, topology not stated | two-stage Miller, SC-CMFB, PMOS pair at a 0.3 V summing node | gain and output swing at 1.2 V                 |
| Capacitors | DAC of 3C/2C/1C, with 16C, 5C and 3C added in sampling for gains 4, 2, 1.375 and 1 | one array of eight 40 fF cap_cmim units, 4C/2C/1Ca/1Cb, that both samples and forms the DAC, Cf = 2C, gains 1, 2 and 4 | one matched array for the PGA and the DAC, kT/C at a 12.5 mV LSB |
| Switches   | not stated                                            | bootstrapped input switches, gate at the input plus VDD | mid-rail gates at 1.2 V are above 2 kohm          |

## 5. Build and test

The build needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, netgen,
KLayout with its Python module under `PYTHON_EXE`, the kit's OpenROAD flow under
`FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and Python 3 with pytest, numpy,
scipy and matplotlib. It also needs `signoff`, the sign-off command installed on
the design machines, which runs every bench at every corner of the
specification and judges each figure. Only a last line of `SIGNOFF PASS` is a
sign-off. `SIGNOFF OPEN` means that every failing item is on the pending list,
which signoff prints.

```
make all        # netlists, logic image, bench phases, core layout, routed logic
make convert    # the staircase at tt, gain 4, with its codes in the run log
make test       # unit tests, then signoff run on each configuration
signoff sim signoff/bedsa.toml settling --corner ss_hot    # one bench at one corner
```

`make ron` and `make crossings` run the on-resistance bench and each block's
shortest bench at the corner crossings, outside CI (figures in
`doc/crossings.rst`). `doc/plots.py` makes the datasheet's plots from run
folders. `.ci/run` installs what CI needs and calls `make test`.
