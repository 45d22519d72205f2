# wimshunt

wimshunt is a chopped current-sense amplifier IP for a power-management chip on IHP SG13G2. It reads a ground-side shunt at 0 to 1.5 V common mode with a gain of 20 V/V into the 2 pF sampling load of the host's ADC, and aims at 90 dB of common-mode rejection at 20 kHz on resistors that match to a few tenths of a percent. It does so by dynamic element matching: choppers swap the input and feedback resistors of a fully differential resistive-feedback amplifier, together with the first stage of its OTA, so that resistor and switch mismatch move to the chopping frequency and average out of the band. The analog blocks run from AVDD (3.0 to 3.6 V) on sg13_hv devices and rhigh resistors. The chopping clock is divided from the host's 2 MHz converter clock by a small SystemVerilog divider in the kit's 1.2 V standard cells on DVDD.

Its high-side variant, wimshunt_high, reads a shunt in a supply rail, with the inputs anywhere from 1.5 V to AVDD + 50 mV, on the same ports, divider, phase generator and resistor network, with a bootstrapped input chopper and an OTA with an NMOS input pair. It is a first cut on schematics, checked at the three corners without mismatch (see High-side variant below).

## Block diagram

```
 CLK, RST_N, DIV[3:0] (DVDD)
        |
   +---------+ CHOP  +----------+  ph1, ph1b, ph2, ph2b (AVDD), one driver for each chopper
   | clkdiv  |------>| phasegen |----------------------------------------------+
   +---------+       +----------+                                              |
                                                                               v
        +--------- core (DEM network) -------------+     +-------- ota --------------------+
 INP ---| CH_IN --- Rin1 ---+--- Rf1 --- CH_FB     |--J1-| CH_VG - CH1 - stage 1 - CH2 -   |--+-- OUTP
 INN ---|       --- Rin2 ---+--- Rf2 ---           |--J2-|                        stage 2  |--+-- OUTN
        +-------------------------------^----------+     +--------------------------^------+  |
                                        +-- OUTP, OUTN (feedback)                    |         |
                                                                    cmfb (sense, AVDD/2) <----+
 IBIAS --> bias (mirror tree) --> every block                                 2 pF sampling load per output
```

Each Rin is two 100 kOhm rhigh units in parallel and each Rf ten units in series, with a bridge capacitor of a sixth of the line's capacitance across it. A string of seven CH_IN fingers in series (21 times CH_IN's on-resistance) at the J end of each Rf keeps the legs' ratio from following the input common mode. All five choppers switch on the same two phases, with 3.2 to 3.5 ns of dead time at the three corners. While DVDD is absent the phase generator holds phase 1. The core (resistor array, bridges, CH_IN, CH_FB and the strings) is drawn in common centroid, and every bench simulates its extraction.

![Layout of the matching core](doc/wimshunt_core_layout.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | standard-cell supply of the divider |
| VSS | ground | 0 V | common ground |
| INP, INN | input | 0 to 1.5 V common mode | Kelvin sense of the shunt, full scale +/-50 mV |
| OUTP, OUTN | output | AVDD/2 common mode | OUTP - OUTN = 20 (INP - INN), 2 pF each |
| IBIAS | input | near VSS | 1 uA sourced by the host into the bias tree |
| CLK | input | DVDD | 2 MHz converter clock, converter switching on its rising edge |
| RST_N | input | DVDD | asynchronous reset, active low, holds the choppers in phase 1 |
| DIV[3:0] | input | DVDD | chopping ratio N = 16 + 2 DIV, codes 9 to 15 give 32 |

## Results

The figures below come from one run of the CI check (`.ci/run` in a clean clone of 3acf5d9 with the locked files beside it), started on 2026-12-21 at 21:15. Every row that the check of ed10cd1 (16:21) also ran read the same figures. Every bench simulates the drawn core from its C-only extraction and the other blocks from their schematics. The divider is simulated in one of two views from the same synthesis: its transistors (the kit's standard-cell netlists) or its gate netlist with the kit's Verilog cell models in Icarus, inside ngspice. The column "Divider" names the view of each row. In dc, cmrr and psrr CLK reaches only the Icarus view's input bridge, and there it is a sine through the bridge's threshold, with a forced time point at each CLK edge that turns CHOP. The other benches drive CLK with a square clock through a kit buffer. Corners are tt, slow_cold and fast_hot, and mismatch rows use fixed seeds, six at tt and two at each extreme corner.

| Row | Limit | Figure | Where | Divider | Status |
|---|---|---|---|---|---|
| function_tt | 19.8 to 20.2 V/V | 20.045 | tt | transistors | met |
| function | 19.8 to 20.2 V/V | 19.993 to 20.063 | three corners | transistors | met |
| function_shifter_worst (own) | 19.8 to 20.2 V/V | 19.989 | slow_cold, AVDD 3.6 V | transistors | met |
| function_sampled_gain (own) | 19.8 to 20.2 V/V | 19.986 to 20.133 | three corners | transistors | met |
| function_sample_error (own) | 1 % max | 3.51 to 16.67 % (slow_cold) | three corners | transistors | pending, out of reach |
| function_duty (own) | 5e-4 max | 3.3e-4 to 3.7e-4 | three corners | transistors | met |
| function_skew (own) | 2 ns max | 0.046 to 0.065 ns | three corners | transistors | met |
| function_dead_min, function_dead_max (own) | 1 to 5 ns | 3.17 to 3.53 ns | three corners | transistors | met |
| gain | 19.8 to 20.2 V/V | 19.980 to 20.072 | three corners, vcm 0, 0.75, 1.5 V | Icarus | met |
| offset | +/-30 uV | -1.80 to -0.25 uV | three corners, three vcm | Icarus | met |
| offset_mismatch | +/-30 uV | -2.71 to 1.75 uV | 6 samples at tt, vcm 0 and 1.5 V | Icarus | met |
| offset_mismatch_corners (own) | +/-30 uV | -3.86 to -0.37 uV | 2 samples at slow_cold and fast_hot, vcm 1.5 V | Icarus | met |
| cmrr | 90 dB min | 121.4 to 126.3 dB | three corners, vcm 0.1 and 1.4 V | Icarus | met |
| cmrr_typical (own, judges the CH_FB fault) | 90 dB min | 122.0 dB | tt, vcm 0.1 V | Icarus | met |
| cmrr_mismatch | 90 dB min | 111.9 to 128.6 dB | 6 samples at tt, vcm 0.1 and 1.4 V | Icarus | met |
| cmrr_mismatch_corners (own) | 90 dB min | 109.4 to 114.9 dB | 2 samples at slow_cold and fast_hot, vcm 1.4 V | Icarus | met |
| cmrr_loaded (own) | 90 dB min | 95.3 to 112.8 dB | three corners, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| cmrr_loaded_mismatch (own) | 90 dB min | 100.3 to 114.9 dB | 6 samples at tt, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| cmrr_loaded_mismatch_corners (own) | 90 dB min | 96.0 to 114.3 dB | 2 samples at slow_cold and fast_hot, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| psrr | 80 dB min | 132.6 to 147.3 dB | three corners | Icarus | met |
| psrr_mismatch | 80 dB min | 115.3 to 131.0 dB | 6 samples at tt | Icarus | met |
| psrr_mismatch_corners (own) | 80 dB min | 114.8 to 131.8 dB | 2 samples at slow_cold and fast_hot | Icarus | met |
| psrr_loaded (own) | 80 dB min | 92.1 to 102.0 dB | three corners, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| psrr_loaded_mismatch (own) | 80 dB min | 94.9 to 100.6 dB | 6 samples at tt, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| psrr_loaded_mismatch_corners (own) | 80 dB min | 92.2 to 102.5 dB | 2 samples at slow_cold and fast_hot, vcm 0.1 and 1.4 V, 40 mV across the shunt | Icarus | met |
| noise | 90 nV/rtHz max | 64.4 worst (slow_cold, 125 C) | three corners, -40 and 125 C | Icarus | met |
| noise_high_common_mode (own) | 90 nV/rtHz max | 65.5 worst (slow_cold, 125 C) | three corners, -40 and 125 C, vcm 1.5 V | Icarus | met |
| supply_current | 80 uA max | 50.8 uA | tt | transistors | met |
| stability_dm | 60 deg min | 74.1 deg worst | three corners | Icarus | met |
| stability_cm | 50 deg min | 57.7 deg worst | three corners | Icarus | met |
| stability_dm_high_common_mode, stability_cm_high_common_mode (own) | 60 and 50 deg min | 74.2 and 59.1 deg worst | three corners, vcm 1.5 V | Icarus | met |
| startup | 100 us max | 31.5 us | three corners, vcm 0.1 V | Icarus | met |
| startup_high_common_mode (own) | 100 us max | 31.5 us | three corners, vcm 1.4 V | Icarus | met |
| ratio of the drawn core (own, core configuration) | 0.25 % max | 0.19 % worst (fast_hot, vcm 0 V) | three corners, three vcm | | met |
| cmrr_loaded_typical (own, judges the CH_IN width fault) | 90 dB min | 101.4 dB | tt, vcm 1.4 V, 40 mV across the shunt | Icarus | met |
| model_cmrr_loaded_typical (own, judges the CH_IN width fault in the model) | 90 dB min | 100.8 dB | model fitted at tt, nominal, vcm 1.4 V, 40 mV across the shunt | Icarus | met |
| model_agreement | 3 dB max | 0.11 to 0.52 dB | 3 samples at tt, cmrr at vcm 0.1 and 1.4 V | Icarus | met |
| logic_bench | 0 failures | 0 | RTL in Verilator and gate netlist in Icarus | | met |
| logic_reset | 0 unknown outputs | 0 | RTL and gate netlist in Icarus | | met |
| flow_setup | 0 ns min | 9.309 ns (slow; 9.711 ns fast) | routed divider, slow and fast Liberty, 5 % derate | | met |
| flow_hold | 0 ns min | 0.129 ns (fast; 0.377 ns slow) | same | | met |
| flow_route | 0 violations | 0 | same | | met |

The stretch rows are printed and gate nothing. cmrr_stretch (100 dB) reads 111.9 dB worst and offset_stretch (10 uV) 2.71 uV worst. Rejection is the 20 kHz line over one tone period of five chopping periods from the first chopping edge, referred to the gain of the same run. The cmrr rows run at reltol 1e-4, the loosest setting whose figures lie within 1 dB of those at the tightest setting that ran (1e-5, or 3e-5 where 1e-5 found no operating point) at tt and in two mismatch samples at each corner. The psrr rows run at 3e-5, where every such figure but one lies within 0.44 dB of the tightest and that one within 1.41 dB, the closest of the settings that run at every corner (design notes, convergence of the rejection figures). The loaded psrr rows, at the same 3e-5, lie within 1.09 dB of the tightest setting in the same record. Noise is an estimate from .noise with the choppers held in phase 1, and the Rin share of it is printed beside it. The drawn core's configuration (DRC, LVS, extraction, its ratio row and the planted layout fault) ended SIGNOFF PASS in the same check.

A converter that samples the output at each rising CLK edge sees the first sample after every chopping edge off the settled output by up to 16.7 % at slow_cold (7.9 % at tt and 3.5 % at fast_hot), with the converter's 1 A triangle ripple in the shunt. The average of its samples, the sampled gain, holds the gain's limit. A host that uses single samples must discard the first two after each chopping edge at tt and fast_hot and the first three at slow_cold, where the second reads up to +5.5 % and the third +1.06 % (datasheet, sampling the output). The design notes (settling after the chopping edges) give the cause, and the three attempts at a cure are recorded under records/function_sample_error, which the row's out_of_reach lists. The row stays printed as unmet and in signoff/pending.

After an over-range of ten times full scale (+0.5 V across the shunt, which rails the outputs) or of reverse current (-0.1 V) for 20 us, the loop comes back without latching at every corner, and the mean over one chopping period is within 1 % of its value before 11.6 us after the return at worst, 10 us of that the mean's own window (`make overrange`, 2026-12-21 from 20:37, design notes, over-range recovery).

## High-side variant

wimshunt_high (spice/wimshunt_high.spice) reads a shunt that sits in a supply rail, up to the rail that feeds AVDD itself. It has the ports, gain, outputs, clocking, divider, phase generator, resistor units, bridges and CH_FB of wimshunt, and four blocks of its own.

| Block | wimshunt | wimshunt_high |
|---|---|---|
| input chopper | CH_IN, transmission gates, inside the drawn core | wimshunt_chopper_boot: four NMOS switches, each in an isolbox on its input, with its gate lifted 2.3 to 3.3 V above the input by a 0.79 pF bootstrap capacitor, and a PMOS beside it that carries the held phase from 1.5 V up |
| core | wimshunt_core, drawn, with replica strings at the J ends of Rf | wimshunt_core_high, schematic with estimated wire loads, no replica strings (the switch's on-resistance moves by about 2 Ohm/V at most) |
| OTA | PMOS pair into an NMOS folded cascode | wimshunt_ota_high: NMOS pair (600 um2 a device) into a PMOS folded cascode, the same choppers, second stage and compensation |
| CMFB and bias | wimshunt_cmfb, wimshunt_bias | wimshunt_cmfb_high, whose output is mirrored to drive the NMOS loads through a replica of the load, and wimshunt_bias_high, with a tap for the folding sources |

```
 INP ---| CH_IN boot --- Rin1 ---+--- Rf1 --- CH_FB |--J1--| CH_VG - CH1 - NMOS stage 1 - CH2 - stage 2 |--+-- OUTP
 INN ---|            --- Rin2 ---+--- Rf2 ---       |--J2--|                                             |--+-- OUTN
          J from 1.51 V to 0.98 AVDD                         cmfb_high drives the NMOS loads, bias_high
```

| Port | Level in wimshunt_high |
|---|---|
| INP, INN | each from 1.5 V to AVDD + 50 mV, common mode from 1.5 V to AVDD + 25 mV, full scale +/-50 mV |
| every other port | as in wimshunt |

The legs carry (Vcm - AVDD/2)/(Rin + Rf) from the inputs, up to about 2 uA a side, and each bootstrap capacitor takes about 0.25 uA more from its input at the top of the range. In reset, or with CLK stopped, only the held-phase PMOS carries the input above about AVDD - 1.5 V (1.0 to 1.8 kOhm), so the gain there is about 2 % low until the first chopping period after the release has passed.

The figures below come from the CI check of f3383d2 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22 from 02:50), on schematics with estimated wire loads and no mismatch. Rows named low, middle and top run at 1.5 V, the middle of the range and AVDD + 25 mV (INN at AVDD + 5 mV, so that INP reaches AVDD + 50 mV at the function bench's 4.5 A peak); the cmrr and psrr rows centre the tone at 1.6 V and at AVDD - 0.1 V, and "loaded" holds 40 mV across the shunt. The column "Divider" names the divider's view as in the results above. The rejection windows start one chopping period after the first chopping edge (design notes, held phase of the variant). Rows marked pending stand in signoff/pending with their figures.

| Row | Limit | Figure | Where | Divider | Status |
|---|---|---|---|---|---|
| function_high_tt | 19.8 to 20.2 V/V | 20.03 | tt | Icarus | met |
| function_high_low | 19.8 to 20.2 V/V | 19.96 to 20.02 | three corners | Icarus | met |
| function_high_middle | 19.8 to 20.2 V/V | 19.96 to 20.03 | three corners | Icarus | met |
| function_high_top | 19.8 to 20.2 V/V | 19.96 to 20.05 | three corners | Icarus | met |
| gain_high_low | 19.8 to 20.2 V/V | 19.95 to 20.02 | three corners | Icarus | met |
| gain_high_middle | 19.8 to 20.2 V/V | 19.95 to 20.03 | three corners | Icarus | met |
| gain_high_top | 19.8 to 20.2 V/V | 19.95 to 20.04 | three corners | Icarus | met |
| offset_high_low | -30 to 30 uV | 0.00221 to 0.00311 | three corners | Icarus | met |
| offset_high_middle | -30 to 30 uV | 0.00184 to 0.00232 | three corners | Icarus | met |
| offset_high_top | -30 to 30 uV | 0.00204 to 0.00244 | three corners | Icarus | met |
| cmrr_high_low | 90 dB min | 156.6 to 162.5 (worst fast_hot) | three corners | Icarus | met |
| cmrr_high_top | 90 dB min | 155.4 to 162.4 (worst fast_hot) | three corners | Icarus | met |
| cmrr_high_loaded_low | 90 dB min | 94.97 to 112.6 (worst fast_hot) | three corners | Icarus | met |
| cmrr_high_loaded_top | 90 dB min | 93.12 to 107.5 (worst fast_hot) | three corners | Icarus | met |
| psrr_high_low | 80 dB min | 162.1 to 166.2 (worst fast_hot) | three corners | Icarus | met |
| psrr_high_top | 80 dB min | 161.7 to 167.6 (worst fast_hot) | three corners | Icarus | met |
| psrr_high_loaded_low | 80 dB min | 93.01 to 107.6 (worst slow_cold) | three corners | Icarus | met |
| psrr_high_loaded_top | 80 dB min | 91.77 to 105.3 (worst fast_hot) | three corners | Icarus | met |
| noise_high_low | 90 nV/rtHz max | 41.11 to 57.23 in five runs, no value at slow_cold and 125 C | three corners, -40 and 125 C | Icarus | pending |
| noise_high_top | 90 nV/rtHz max | 40.97 to 61.62 (worst slow_cold) | three corners, -40 and 125 C | Icarus | met |
| noise_high_input_path_low | 25 nV/rtHz min | 33.52 to 43.27 in five runs, no value at slow_cold and 125 C | three corners, -40 and 125 C | Icarus | pending |
| noise_high_input_path_top | 25 nV/rtHz min | 33.53 to 46.73 (worst fast_hot) | three corners, -40 and 125 C | Icarus | met |
| supply_current_high | 80 uA max | 51.18 | tt | transistors | met |
| stability_dm_high_low | 60 deg min | 73.47 to 78.23 (worst slow_cold) | three corners | Icarus | met |
| stability_dm_high_top | 60 deg min | 73.07 to 78.10 (worst slow_cold) | three corners | Icarus | met |
| stability_cm_high_low | 50 deg min | 59.04 to 67.11 (worst fast_hot) | three corners | Icarus | met |
| stability_cm_high_top | 50 deg min | 59.97 to 67.28 (worst fast_hot) | three corners | Icarus | met |
| startup_high_low | 100 us max | 31.50 in two runs, no value at slow_cold | three corners | Icarus | pending |
| startup_high_top | 100 us max | 31.50 to 33.00 (worst fast_hot) | three corners | Icarus | met |
| chopper_slope | 7.5 ohm/V max | 1.718 to 2.063 (worst fast_hot) | three corners | | met |
| chopper_on_resistance | 250 ohm max | 40.17 to 57.38 (worst fast_hot) | three corners | | met |
| chopper_vgs | 3.65 V max | 3.074 to 3.678 (worst fast_hot) | three corners | | pending |
| chopper_vgd | 3.65 V max | 3.074 to 3.678 (worst fast_hot) | three corners | | pending |
| chopper_vgb | 3.65 V max | 3.074 to 3.678 (worst fast_hot) | three corners | | pending |
| chopper_vds | 3.65 V max | 3.068 to 3.687 (worst fast_hot) | three corners | | pending |
| chopper_junction | 3.65 V max | 3.068 to 3.687 (worst fast_hot) | three corners | | pending |
| chopper_isolation | 10.8 V max | 5.396 to 6.245 (worst fast_hot) | three corners | | met |

The chopper rows come from its own deck (benches/chopper_boot.spice) through the phase generator, with the inputs at AVDD + 50 mV for the device voltages. Five device-voltage rows miss 3.65 V at fast_hot by 27 to 37 mV, the edges' dips below VSS on top of the 3.65 V that any device between an input and VSS sees there. Three rows have one run each with no value: with reset held, the bootstrap switches' inner nodes are held by leakage alone, and the operating point of one noise run and the supply ramp of one start-up run at slow_cold do not converge at the configuration's 10 Gohm node shunt (design notes, node shunt of the variant). The variant has no mismatch rows yet and is not drawn, and both stand in signoff/pending under keys of their own.

Built into the ground-side amplifier in place of CH_IN, the bootstrapped chopper raises the loaded CMRR at vcm 1.4 V from 101.4 to 110.3 dB at tt and from 95.3 to 97.0 dB at fast_hot (`make boot-record`, 2026-12-22 at 01:53). The ground-side amplifier keeps CH_IN for now (design notes, ground-side record with the bootstrapped chopper).

| Configuration | Time in the CI check of f3383d2 | Verdict |
|---|---|---|
| signoff/wimshunt_core.toml | 16 s | SIGNOFF PASS |
| signoff/wimshunt.toml | 899 s (756 s of spec runs, 142 s of planted faults) | SIGNOFF OPEN, 42 of 43 spec items |
| signoff/wimshunt_high.toml | 375 s | SIGNOFF OPEN, 29 of 37 spec items |
| whole check, building and unit tests included | 1340 s (22.3 minutes) | exit 0 |

## Model, divider and datasheet

The real-number model (model/wimshunt_model.sv, in Verilator) contains the divider's RTL and solves each leg of the DEM network at every time step, with every unit resistor, the switches' on-resistances against their voltages, the line and J capacitances and the bridge, and the OTA as an integrator with its gain, unity-gain frequency and input error in each phase. Its parameters are fitted at the corner and mismatch sample of each run from decks of the complete top cell, through the sign-off's own header and netlist: the common mode, shunt voltage and AVDD held through four chopping edges (resistances, settled outputs, charge per edge, each chopper's delays, the loop's time constant), and a 20 kHz tone with the clock stopped in each phase (the OTA's input error against the rate of change of the common mode). The model bench then runs the cmrr bench's timeline in the model and the transistors' cmrr deck on the same sample, and model_agreement holds the difference. The model's own loaded figure (vcm 1.4 V, 40 mV held) is held to 90 dB at tt, so that the planted CH_IN width fault moves a judged figure of the model (78.7 dB under the fault). On cases that no fit run uses, N = 30 with the 20 kHz tone and N = 20 with a 10 kHz tone, the model lies within 0.68 dB of the transistors at tt on the nominal circuit and three samples (`make model-holdout`, 2026-12-21 at 20:40). The design notes (real-number model) give the fit and the records. `make sweeps` runs the model over 20 Hz to 20 kHz at every N from 16 to 32, for CMRR at vcm 0.1 and 1.4 V and PSRR, at the three corners and the typical corner's three samples, as the spectral line and after the host's decimation filters.

The divider has a self-checking bench against a reference written apart from the RTL, run on the RTL in Verilator and on the gate netlist with the kit's cell models in Icarus, and a reset test in Icarus on the RTL and the gate netlist (`make logic`). logic_bench counts the failures of both views. Its routed view comes from the kit's stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5 % derate (`make flow`). The bench found that the first RTL turned a half period between two ratios when DIV was lowered late in it; the divider now takes DIV once per chopping period.

The datasheet is doc/datasheet.md.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice with its d_cosim Icarus bridge, Icarus Verilog, Yosys with read_slang, Python 3 with venv, and `signoff`, the project's sign-off tool, which judges every row of the specification against the benches here. Only a run whose last line reads SIGNOFF PASS is signed off. While any row or part is open, the run ends with SIGNOFF OPEN, and the open items are listed in signoff/pending with their measured figures.

The test command builds everything from source (the Python venv in build/, the divider's netlists by Yosys and Icarus, the core's layout), runs the unit tests and the whole sign-off, and prints the pending list:

    make check

The main job runs the function bench at the typical corner with the divider's gate netlist in Icarus, in about a minute, prints its figures and writes a plot of the output over the run to build/function/function_tt.png:

    make function

doc/function_tt.png is that plot from `make function` on 2026-12-21 at 17:03, on the circuit and benches of the CI check below: gain 20.044 V/V, sampled gain 20.089 V/V and a sample error of 8.25 % in the Icarus view (7.87 % with the divider's transistors at tt in the check). The dots are the converter's samples at the rising CLK edges.

![Function bench at typical](doc/function_tt.png)

The record targets run the benches with deck parameters set by `signoff sim --at`, and the crossed corners and extra benches from records/wimshunt_records.toml. None of them edits a deck or writes a configuration. Each writes under build/records, and its figures are recorded in doc/design_notes.md with the date of the run.

| Target | What it does |
|---|---|
| `make layout` | draws the matching core into build/layout |
| `make picture` | renders the core to doc/wimshunt_core_layout.png |
| `make ratios` | the dc bench at N = 16 and 32 (divcode 0 and 8) |
| `make convergence` | cmrr and psrr at reltol 3e-4 to 1e-5 at tt with their floors (tone at zero), then with two mismatch samples at each corner |
| `make phasegen` | the phase generator's own deck at the three corners |
| `make startup-order` | start-up with DVDD 20 us behind AVDD |
| `make startup-slow` | start-up over a 1 ms ramp, with reset held until both supplies are up, then with the reset pin pulled up to DVDD |
| `make crossings` | each block's shortest bench at the crossed corners |
| `make shunt-compare` | tt figures with and without the 1 Tohm node shunt of the sign-off options |
| `make tables` | regenerates the gm/ID and inverter delay tables under sizing/tables |
| `make model` | builds the real-number model in Verilator |
| `make logic` | the divider's Verilator bench and its reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the divider, with its slacks and violations |
| `make model-holdout` | the model against the transistors at N = 30 with 20 kHz and N = 20 with 10 kHz, cases that no fit run uses, at tt on the nominal circuit and three samples |
| `make sweeps` | the model's CMRR and PSRR sweeps at every N, written to doc/model_cmrr.png, doc/model_psrr.png and doc/model_sweeps.md |
| `make overrange` | over-range recovery: +0.5 V or -0.1 V across the shunt for 20 us between two spells of +40 mV, at the three corners and vcm 0.1 and 1.4 V |
| `make noise-density` | the noise bench's density from 1 kHz to 10 MHz at each corner and temperature, written to doc/noise_density.png |
| `make datasheet` | the datasheet's table of rows and its gain and start-up curves from the last `make check` |
| `make boot-record` | the ground-side amplifier's loaded cmrr at vcm 1.4 V with the variant's bootstrapped chopper in place of CH_IN, at tt and fast_hot (records/wimshunt_boot_record.toml) |

`make check` signs off the drawn core alone first (`signoff run signoff/wimshunt_core.toml`: DRC, LVS, extraction and its ratio row), then the whole circuit, then the high-side variant (signoff/wimshunt_high.toml), and prints each configuration's time. `python -m wimshunt.budget` prints the error budget.

The CI check of this tree ran on a clean clone of f3383d2 with a fresh empty HOME on 2026-12-22 from 02:50 and took 22.3 minutes (1340 s, exit 0), of which the ground-side configurations took 15.3 and the variant's 6.3 (table in High-side variant above); the ground-side rows read the figures below again, the stretch rows to the last digit. The check before it (e5d2bb3, 02:22) failed, since the top cell's `.if` then drew other mismatch values for the ground-side samples (design notes, high-side variant). The CI check (`.ci/run`, which installs what it uses and calls `make check`) ran on a clean clone of 3acf5d9 with the locked files beside it on 2026-12-21 from 21:15, on 8 cores with nothing else running, with an empty HOME. It took 14.2 minutes (850 s, exit 0): 11.0 for the spec check's 147 runs (the model bench's four among them), 2.2 for the four planted faults' runs, all caught (the CH_IN width fault twice, once by a transistor row and once by the model's), and the rest for building, the 211 unit tests and the drawn core's configuration. The slowest bench is the function bench with the divider's transistors. The drawn core's configuration ended SIGNOFF PASS and the whole circuit's SIGNOFF OPEN (42 of 43 spec items passed, the one failure on the pending list). One check of this change (401e95c, 21:53) failed at the layout build of a planted fault, where two KLayout runs at once removed each other's temporary files, and the layout script now gives each its own folder (design notes, planted faults). The first check (10cfda8, 20:51) and a later one (8d081aa, 22:08) each failed on one model bench run, where ngspice stopped on an empty .param line that the model's deck writer had left (design notes, model on held-aside cases). The writer now drops such lines. The check took 16.1 minutes at ed10cd1, 28.6 and 31.4 minutes before the transient benches with the divider in Icarus drove CLK with a sine through the bridge's threshold, and 13.2 minutes before the model, logic and flow benches (design notes, cost of the CI check).

## Tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: core, chopper, ota, cmfb, bias, phasegen, the top cell wimshunt, the divider's view in Icarus, and the high-side variant's bootstrapped chopper, core, ota, cmfb, bias tree and top cell wimshunt_high |
| rtl/ | the divider in SystemVerilog, its Yosys script, the netlist writer and the shell of the gate netlist for Icarus |
| logic/ | the divider's Verilator bench and its reset test |
| flow/ | the OpenROAD flow script, its configuration, SDC and timing scripts |
| model/ | the real-number model |
| benches/ | the ngspice decks of the sign-off and of the records, the model's fit decks, the bootstrapped chopper's deck and their shared fixtures, among them the file that instantiates the top cell that a configuration selects |
| wimshunt/ | the error budget, the measurements that the benches print, the logic benches' summary, the model's fit, sweeps and held-aside cases, the plots and the datasheet's tables |
| sizing/ | the gm/ID and delay tables and the unit and switch sizing, with their generators |
| layout/ | the script that draws the matching core, and its picture's renderer |
| signoff/ | the sign-off configurations (whole circuit, drawn core, high-side variant), the copy of the locked limits and the pending list |
| records/ | the configuration of the record targets (crossed corners, the phase generator's deck, the main job's bench, the slow ramp, the model's sweeps and held-aside cases, the noise density and the over-range record), the record of the ground-side amplifier with the bootstrapped chopper, and the records of the three attempts at function_sample_error |
| doc/ | the datasheet, design notes, the design review, the error budget, and the plots with the record that made each |
| tests/ | unit tests, test inputs (cases) and planted faults |
