# wimshunt

wimshunt is a chopped current-sense amplifier IP for a power-management chip on IHP SG13G2. It reads a ground-side shunt at 0 to 1.5 V common mode with a gain of 20 V/V into the 2 pF sampling load of the host's ADC, and aims at 90 dB of common-mode rejection at 20 kHz on resistors that match to a few tenths of a percent. It does so by dynamic element matching: choppers swap the input and feedback resistors of a fully differential resistive-feedback amplifier, together with the first stage of its OTA, so that resistor and switch mismatch move to the chopping frequency and average out of the band. The analog blocks run from AVDD (3.0 to 3.6 V) on sg13_hv devices and rhigh resistors. The chopping clock is divided from the host's 2 MHz converter clock by a small SystemVerilog divider in the kit's 1.2 V standard cells on DVDD.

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

The figures below come from one run of the CI check (`.ci/run` in a clean clone of 6401373 with the locked files beside it), started on 2026-12-21 at 00:53. The check of e7b3aa3 on 2026-12-21 at 02:38, whose tree differs only in `make ratios`, printed the same figures, and later commits change documents only. The check of 2026-12-20 at 20:48, on a tree that differed only in how the start file writes the replica strings' starting guesses and in `make ratios`, which the check does not run, printed the same figures. Every bench simulates the drawn core from its C-only extraction and the other blocks from their schematics. Corners are tt, slow_cold and fast_hot, and mismatch rows use fixed seeds, six at tt and two at each extreme corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt | 19.8 to 20.2 V/V | 20.043 | tt | met |
| function | 19.8 to 20.2 V/V | 20.008 to 20.067 | three corners | met |
| function_shifter_worst (own) | 19.8 to 20.2 V/V | 20.002 | slow_cold, AVDD 3.6 V | met |
| function_sampled_gain (own) | 19.8 to 20.2 V/V | 19.997 to 20.139 | three corners | met |
| function_duty (own) | 5e-4 max | 3.3e-4 to 3.7e-4 | three corners | met |
| function_skew (own) | 2 ns max | 0.046 to 0.062 ns | three corners | met |
| function_dead_min, function_dead_max (own) | 1 to 5 ns | 3.17 to 3.54 ns | three corners | met |
| gain | 19.8 to 20.2 V/V | 19.980 to 20.072 | three corners, vcm 0, 0.75, 1.5 V | met |
| offset | +/-30 uV | -1.80 to -0.25 uV | three corners, three vcm | met |
| offset_mismatch | +/-30 uV | -4.15 to 0.56 uV | 6 samples at tt, vcm 0 and 1.5 V | met |
| offset_mismatch_corners (own) | +/-30 uV | -3.01 to 0.27 uV | 2 samples at slow_cold and fast_hot, vcm 1.5 V | met |
| cmrr | 90 dB min | 122.9 to 126.6 dB | three corners, vcm 0.1 and 1.4 V | met |
| cmrr_typical (own, judges the CH_FB fault) | 90 dB min | 123.0 dB | tt, vcm 0.1 V | met |
| cmrr_loaded (own) | 90 dB min | 94.4 to 116.3 dB | three corners, vcm 0.1 and 1.4 V, 40 mV across the shunt | met |
| cmrr_mismatch | 90 dB min | 112.9 to 126.1 dB | 6 samples at tt, vcm 0.1 and 1.4 V | met |
| cmrr_mismatch_corners (own) | 90 dB min | 111.2 to 116.1 dB | 2 samples at slow_cold and fast_hot, vcm 1.4 V | met |
| psrr | 80 dB min | 126.3 to 148.9 dB | three corners | met |
| psrr_mismatch | 80 dB min | 113.2 to 137.1 dB | 6 samples at tt | met |
| psrr_mismatch_corners (own) | 80 dB min | 106.1 to 136.5 dB | 2 samples at slow_cold and fast_hot | met |
| noise | 90 nV/rtHz max | 64.4 worst (slow_cold, 125 C) | three corners, -40 and 125 C | met |
| noise_high_common_mode (own) | 90 nV/rtHz max | 65.5 worst (slow_cold, 125 C) | three corners, -40 and 125 C, vcm 1.5 V | met |
| supply_current | 80 uA max | 50.7 uA | tt | met |
| stability_dm | 60 deg min | 74.1 deg worst | three corners | met |
| stability_cm | 50 deg min | 57.7 deg worst | three corners | met |
| stability_dm_high_common_mode, stability_cm_high_common_mode (own) | 60 and 50 deg min | 74.2 and 59.1 deg worst | three corners, vcm 1.5 V | met |
| startup | 100 us max | 31 us | three corners, vcm 0.1 and 1.4 V | met |
| ratio of the drawn core (own, core configuration) | 0.25 % max | 0.19 % worst (fast_hot, vcm 0 V) | three corners, three vcm | met |
| model_agreement | 3 dB max | no model yet | | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built yet | | pending |

The stretch rows are printed and gate nothing. cmrr_stretch (100 dB) reads 112.9 dB worst and offset_stretch (10 uV) 4.15 uV worst. Rejection is the 20 kHz line over one tone period of five chopping periods, referred to the gain of the same run. Noise is an estimate from .noise with the choppers held in phase 1, and the Rin share of it is printed beside it. The drawn core's configuration (DRC, LVS, extraction, its ratio row and the planted layout fault) ended SIGNOFF PASS in the same check.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, Yosys with read_slang, Python 3 with venv, and `signoff`, the project's sign-off tool, which judges every row of the specification against the benches here. Only a run whose last line reads SIGNOFF PASS is signed off. While any row or part is open, the run ends with SIGNOFF OPEN, and the open items are listed in signoff/pending with their measured figures.

The test command builds everything from source (the Python venv in build/, the divider's netlist by Yosys), runs the unit tests and the whole sign-off, and prints the pending list:

    make check

The main job runs the function bench at the typical corner, prints the gain and writes a plot of the output over the run to doc/function_tt.png:

    make function

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the matching core into build/layout |
| `make picture` | renders the core to doc/wimshunt_core_layout.png |
| `make ratios` | the dc bench at N = 16 and 32 |
| `make phasegen` | the phase generator's own deck at the three corners |
| `make startup-order`, `make startup-slow` | start-up with AVDD before DVDD, and with both supplies over 1 ms |
| `make crossings` | each block's shortest bench at the crossed corners |
| `make shunt-compare` | tt figures with and without the 1 Tohm node shunt of the sign-off options |
| `make tables` | regenerates the gm/ID and inverter delay tables under sizing/tables |

`make check` signs off the drawn core alone first (`signoff run signoff/wimshunt_core.toml`: DRC, LVS, extraction and its ratio row), then the whole circuit. `python -m wimshunt.budget` prints the error budget. The make targets outside the check record their figures in doc/design_notes.md.

The CI check (`.ci/run`, which installs what it uses and calls `make check`) was run on a clean clone of 6401373 with the locked files beside it on 2026-12-21 from 00:53, on 8 cores with nothing else running. It took 104 minutes (exit 0): 91 for the spec check's 92 runs (74 of them transients) and 12 for the planted fault's run, which the check caught. The same circuit took 92 minutes (82 and 9) in the check of 2026-12-20 at 20:48, so the machine moves the time by some 13 %. The check of e7b3aa3 from 02:38 the same day took 91 minutes (79 and 11). That is over the 45 minutes aimed at and within the 120 minutes that CI allows, and the CI time stands in signoff/pending. Most of the cost is the divider's standard cells at each CLK edge, where the benches force time points every 0.1 ns so that ngspice does not stop, and the cheaper settings tried stopped at slow_cold (see the design notes, cost of the CI check). The drawn core's configuration ended SIGNOFF PASS and the whole circuit's SIGNOFF OPEN (28 of 34 spec items passed, every failure on the pending list).

## Tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: core, chopper, ota, cmfb, bias, phasegen, and the top cell wimshunt |
| rtl/ | the divider in SystemVerilog, its Yosys script and the netlist writer |
| benches/ | the ngspice decks of the sign-off and their shared fixture |
| wimshunt/ | the error budget, the measurements that the benches print, the plot |
| sizing/ | the gm/ID and delay tables and the unit and switch sizing, with their generators |
| layout/ | the script that draws the matching core, and its picture's renderer |
| signoff/ | the sign-off configurations (whole circuit, drawn core), the copy of the locked limits and the pending list |
| doc/ | design notes, the design review, the error budget |
| tests/ | unit tests, test inputs (cases) and planted faults |
