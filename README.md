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
`signoff/pending`. That run ended `SIGNOFF FAIL` on both configurations
because two of its misses, output_common_mode and the core row's schematic
item, were not yet on the pending list. With the list completed and no
design change, a later `.ci/run` in a clean clone with an empty HOME
(commit db120eb, 58 minutes on eight cores) printed the same figures and
ended `SIGNOFF OPEN` on both configurations.

| Row                   | Limit           | tt         | ss_hot     | ss_cold    | ff_cold    | View      |
|-----------------------|-----------------|------------|------------|------------|------------|-----------|
| staircase_gain4       | <= 1 LSB        | 0.50       | 14.17      | 11.83      | 0.50       | schematic; missed at ss_hot and ss_cold; with the extracted core it also fails at tt and ff_cold |
| staircase_typical     | <= 1 LSB, tt    | 0.50 at gains 1, 2 and 4 |  |       |            | schematic; met on the schematic core; fails with the extracted core |
| power                 | <= 5 mW, tt     | 4.32       |            |            |            | schematic and routed logic |
| residue_settling      | <= 4 mV         | 0.55       | 3.09       | 2.44       | 0.13       | schematic |
| core_residue_settling | <= 4 mV         | fails (122.7 mV for 94) | 3.85 | fails (119.8 mV for 94) | fails (120.4 mV for 94) | extracted |
| phase_margin          | >= 55 deg       | 77.7       | 80.5       | 73.3       | 75.2       | schematic |
| cm_phase_margin       | >= 45 deg       | 79.0       | 79.0       | 79.6       | 77.4       | schematic |
| bias_startup          | <= 2 us         | 0.95       | 0.95       | 0.95       | 0.94       | schematic |
| comparator_offset     | sigma <= 3 mV   |            | 2.18       | 2.09       |            | schematic, 30 seeds |
| dnl_yield             | >= 95%          |            | 99.5       | 99.5       |            | model, parameters from schematic block runs; does not carry the extracted core's static error |
| sndr                  | >= 33 dB        |            | 35.1       | 35.1       |            | model, parameters from schematic block runs; does not carry the extracted core's static error |
| sfdr (stretch)        | >= 40 dB        |            | 46.0       | 44.7       |            | model, parameters from schematic block runs; does not carry the extracted core's static error |
| model_agreement       | <= 1 LSB        | 1          | 14         | 12         | 1          | model and schematic; missed at ss_hot and ss_cold; met at tt and ff_cold against the schematic staircase only |
| logic_failures, logic_unknowns | 0      | 0, 0       |            |            |            | RTL       |
| setup_slack, hold_slack | >= 0 ns       | +0.0145, +0.0052 (slow and fast timing corners) | | |  | routed    |
| route_violations      | 0               | 0          |            |            |            | routed    |

The project's own rows from the same run are listed below.

| Row                | Limit                       | tt     | ss_hot | ss_cold | ff_cold | View      |
|--------------------|-----------------------------|--------|--------|---------|---------|-----------|
| residue_offset     | every seed within 6.25 mV   | 30 seeds: -7.28 to +7.74 mV, 4 outside | | | | schematic |
| output_common_mode | within 20 mV                | -33    | -27    | -22     | -38     | schematic |
| device_stress      | <= 0 mV over VDD            | 108    | 109    | 129     | 104     | schematic |
| metastability      | 0 bad bits                  | 0      | 0      | 0       | 0       | schematic |

The DAC reference error (T10 - T6 at the end of Phi3 against its settled
value, settling bench) is 0.04, 0.21, 0.18 and 0.01 mV at tt, ss_hot, ss_cold
and ff_cold, under the 0.3 mV aim. The taps' common mode moves 3.3 to 4.6 mV,
which the differential MDAC rejects.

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

1. At ss_hot and ss_cold the staircase's codes scatter by up to 14 codes;
   with the extracted core it also fails at tt and ff_cold, where the
   schematic core converts within 0.50 LSB (at tt at every gain). In the
   previous CI run, with 50 ps co-simulation bridges, it read 1.17 and 1.83
   LSB at ss_hot and ss_cold.
   This run is the first in which each logic output reaches the analog side at
   its routed clock-to-output (0.75 to 0.93 ns at the slow corner), which
   leaves the comparator latches about 1.1 ns from the late strobe to the
   raw-bit capture two edges on. A run of the first 17 steps at ss_cold after
   the CI run, with every output delay set to 1 ps and nothing else changed,
   converts within 1.83 LSB again, so the routed delays cause it.
   The earlier 1.2 to 1.8 LSB traces to the OTA at the slow corners: the held
   sample is 1.5% low at full swing and the residue still settles with about
   1.45 ns left at the fine strobe (`doc/failures.rst`, section 4.1).
2. The drawn core's own bench settled within 2 mV at every corner before the
   OTA's storage dummies were drawn. With them its residue ends 14 to 29 mV
   above the expected 94 mV, because their P1BD line couples unequally to the
   two hold nodes. The converter's configuration simulates the core's
   schematic.
3. The power figure is the simulated supply and reference power (2.70 mW at tt)
   plus the routed logic's 1.62 mW at the typical corner, from the flow's
   report with the workload testbench's activity.
4. Each staircase, with the model's block runs, took 43 to 47 CPU minutes in
   the CI run with eight cores loaded, against the 15-minute aim. Nothing has
   been cut from the converter. The whole CI run took 68 minutes on eight
   cores (both configurations side by side).
5. The power-up run (`make powerup`) marked only codes within 1 LSB at
   ss_cold and ff_cold, on the design of the previous CI run
   (datasheet, section 3.3).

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

`make ron`, `make powerup` and `make crossings` run the on-resistance bench,
the whole converter from a 1 us supply ramp at ss_cold and ff_cold, and each
block's shortest bench at the corner crossings, outside CI (figures in this
file, in section 3.3 of the datasheet and in `doc/crossings.rst`). `doc/plots.py` makes the datasheet's plots from run
folders. `.ci/run` installs what CI needs and calls `make test`.
