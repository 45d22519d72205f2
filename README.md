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

Each Rin is two 100 kOhm rhigh units in parallel and each Rf ten units in series, with a bridge capacitor of a sixth of the line's capacitance across it. All five choppers switch on the same two phases, with 2.5 to 3.5 ns of dead time.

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

All figures below come from the sign-off runs of the CI check on 2026-12-19 and 2026-12-20 (`make check` in clean clones; the two runs gave the same figures), on schematics with estimated wire loads; nothing is drawn yet. Mismatch rows use six fixed seeds at tt. "Not measured" means that ngspice stopped with "timestep too small" in the kit's standard cells, which doc/design_notes.md describes; such rows stand in signoff/pending with the figures of the runs that finished.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt | 19.8 to 20.2 V/V | 20.025 | tt | met |
| function | 19.8 to 20.2 V/V | 20.015 to 20.025 | tt, fast_hot; slow_cold not measured | pending |
| gain | 19.8 to 20.2 V/V | 19.974 to 20.033 | 7 of 9 runs; slow_cold at vcm 0 and 1.5 V not measured | pending |
| offset | +/-30 uV | 0.003 uV at most | 7 of 9 runs, no mismatch | pending |
| offset_mismatch | +/-30 uV | -5.1 to 4.0 uV | 11 of 12 samples | pending |
| cmrr | 90 dB min | 155.2 dB worst | tt, fast_hot; slow_cold not measured | pending |
| cmrr_mismatch | 90 dB min | 108.2 dB worst | 11 of 12 samples | pending |
| psrr | 80 dB min | 161.2 dB worst | tt, fast_hot; slow_cold not measured | pending |
| psrr_mismatch | 80 dB min | 109.6 dB worst | 6 samples | met |
| noise | 90 nV/rtHz max | 64.4 worst (slow_cold, 125 C) | 5 of 6 runs; tt at -40 C not measured | pending |
| supply_current | 80 uA max | 50.2 uA | tt | met |
| stability_dm | 60 deg min | 76.6 deg worst, loop gain above 1.5 times crossover at most 0.63 | all corners | met |
| stability_cm | 50 deg min | 58.2 deg worst | all corners | met |
| startup | 100 us max | 31 us | all corners | met |
| model_agreement | 3 dB max | no model yet | | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built yet | | pending |
| function_shifter_worst (own row) | 19.8 to 20.2 V/V | not measured at slow_cold; 20.018 at tt with AVDD 3.6 V in a `signoff sim` run of 2026-12-19 | slow_cold, AVDD 3.6 V | pending |

The stretch rows are printed and gate nothing: cmrr_stretch (100 dB) reads 108.2 dB worst and offset_stretch (10 uV) 5.1 uV worst, each over the samples that finished. Rejection is the 20 kHz line over one tone period of five chopping periods, referred to the gain of the same run. Noise is an estimate from .noise with the choppers held in phase 1, and the Rin share of it is printed beside it (41.8 nV/rtHz at tt, 125 C).

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, Yosys with read_slang, Python 3 with venv, and `signoff`, the project's sign-off tool, which judges every row of the specification against the benches here. Only a run whose last line reads SIGNOFF PASS is signed off. While any row or part is open, the run ends with SIGNOFF OPEN, and the open items are listed in signoff/pending with their measured figures.

The test command builds everything from source (the Python venv in build/, the divider's netlist by Yosys), runs the unit tests and the whole sign-off, and prints the pending list:

    make check

The main job runs the function bench at the typical corner, prints the gain and writes a plot of the output over the run to doc/function_tt.png:

    make function

Other targets: `make layout` draws the matching core into build/layout, `make picture` renders it to doc/wimshunt_core_layout.png, `signoff run signoff/wimshunt_core.toml` signs off the drawn core alone (DRC, LVS, extraction and its ratio row), `make ratios` runs the dc bench at N = 16 and 32, `make tables` regenerates the gm/ID and inverter delay tables under sizing/tables, and `python -m wimshunt.budget` prints the error budget.

The CI check (`.ci/run`, which installs what it uses and calls `make check`) was run twice on clean clones on 8 cores. The first run, started 2026-12-19 at 23:42, spent 35 minutes on the sign-off benches and 6 minutes on the planted fault, about 42 minutes in all, and ended SIGNOFF FAIL because its pending list did not yet name the runs that ngspice stopped. The second run, started 2026-12-20 at 00:25 with the pending list and otherwise the same benches and circuits, took 3232 s (54 minutes) while other simulations shared the machine for part of it, and ended SIGNOFF OPEN with exit code 0. The first run stayed under the 45 minutes that this first cut aims at and the second did not, so the aim is met without margin, if at all. Its verdict is SIGNOFF OPEN while the items of signoff/pending stand.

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
