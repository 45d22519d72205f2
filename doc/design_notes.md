# Design notes

We keep here each design failure met while building wimshunt, with its cause and its fix, and the few measurements that steered the plan. Figures name the run that made them.

## Simulation cost

We timed 20 us slices of the whole circuit at tt before sizing the decks. The runs were made on 2026-12-19 on this machine's 8 cores, one ngspice thread each, and the figures are CPU seconds per simulated microsecond, start-up and operating point included.

| Circuit and settings | s/us |
|---|---|
| Divider netlist alone, 11 flops, gear, reltol 1e-3 | 3.1 |
| Whole circuit without the divider (an ideal CHOP source) | 0.6 |
| Whole circuit, gear, reltol 1e-4, 2 ns maximum step | 6.7 |
| Whole circuit, gear, reltol 3e-4, chgtol 1e-13, 20 ns maximum step | 3.8 |
| dc deck, same settings, with the machine loaded by a full sign-off run | 3.4 |

The divider's 440 to 580 transistors of standard cells cost five times the whole analog path. Each CLK edge takes some 70 time points at reltol 3e-4, and the 2 MHz clock has 400 edges in 100 us, so the clock and not the chopping sets the cost. Three changes followed. The divider went from 11 flops to 8. The decks no longer cap the step at their print step (`tran 2n` caps it at 2 ns). The transients were cut from 100 us to 65 us (dc, function, current), 85 us (cmrr, psrr) and twice 60 us (startup), with windows of two chopping periods for offset and gain and one tone period for rejection.

A plain 100 us function run at reltol 1e-4 took 11 min 44 s, so about 60 transients of the sign-off would have taken over 90 minutes on 8 cores. At reltol 3e-4 with the shorter decks we expect 35 to 45 minutes; the README records the measured CI time.

## Matching core

- The kit's random draws did not follow `set rndseed` in the init file, so one seed gave different values on two runs. The seed is taken from `.option seed=N`, which signoff also sets, and two instances of one unit then differ as they should (sizing/unit_and_switches.py).
- The rhigh unit came out wider than the plan's 320 um2. The Monte Carlo of one unit gives sigma(dR/R) = 5.14 % um / sqrt(W L), so a 0.25 % unit needs about 445 um2 (w 2.5 um, l 177.8 um). Each unit then carries 49 fF to its body, C_Rf is 0.49 pF and the bridge is 82 fF.
- CH_IN sized for |Ron_in - Ron_fb/20| of at most 50 Ohm over every pair of input and output voltage came out as a 71 um NMOS, six times the width that the offset budget assumed for its charge injection. The limit binds at slow_cold, where the NMOS has little overdrive at the top of the input range and the PMOS helps little. We took the 100 Ohm point over the real input range (0 to 1.55 V): CH_IN wn 28.6 um, wp 0.3 um. The cost is up to 0.2 % of systematic gain error, which the gain rows judge.
- CH_FB could not be CH_IN scaled to 1/20, because a mid-rail gate at 3.0 V and -40 C is weak in both devices. It is sized on its own and PMOS-heavy (wn 0.9 um, wp 4.62 um).
- Switch mismatch does not cancel under DEM, because the two phases route each leg through different transmission gates. The budget gives 5.3 uV/V of CMRR for it at 3 sigma with the switch sizes now in the core, against a 1 uV/V line. The total still closes near 92 dB.
- The gain against the chopping ratio shows what is left of the swapped line charge after the bridge. `make ratios` on 2026-12-19 (dc bench, tt, vcm 0.75 V) gave 20.028 at N = 16, and 20.015 at N = 32, against 20.023 at N = 20 in the sign-off's dc run. Without the bridge the budget predicts 3.3 % at N = 20. With the drawn core, its replica strings and the shorter dc bench, `make ratios` on 2026-12-20 gave 20.051 at N = 16 and 20.029 at N = 32, against 20.042 at N = 20 in the CI check of the same day (20:48). With the divider in Icarus, reset released midway between CLK edges and the chopping ratio set by the dc deck's parameter divcode, `make ratios` on 2026-12-21 gave 20.050 at N = 16 and 20.028 at N = 32.
- The bridge capacitor misses its 0.25 % gain allocation at slow_cold (0.48 %), because the kit's rhigh capacitance has no corner while cap_cmim moves by 10 % with its own.

## CMRR with current in the shunt

CH_IN's on-resistance follows the input common mode (42 to 149 Ohm from 0 to 1.5 V over the corners, chopper_ron sweep), and with current in the shunt the common-mode tone then moves the gain of both legs together, which chopping cannot remove. The design review of the first whole circuit measured 85.3 dB at tt and vcm 1.4 V with 40 mV across the shunt. We placed a copy of CH_IN's NMOS at 1/20 of its width (1.43 um) at the J end of each Rf, gated from AVDD as CH_IN is while it conducts. J sits at (20 vcm + AVDD/2)/21, so the copy sees 20/21 of the input's common mode, and its on-resistance, twenty times CH_IN's, keeps the ratio of each leg at 20 as the common mode moves. CH_FB now adds its whole on-resistance to Rf without a partner, so it grew six times (wn 5.4 um, wp 27.7 um, about 400 Ohm, 0.04 % of Rf). The first netlist had the copies' pins out of order, and the loop read a gain of 0.13 at tt until the gate went to AVDD.

The cmrr bench takes the shunt voltage held through its tone window as the parameter vshunt (default 0), and the gain step then moves the shunt voltage by 40 mV, up from zero or down from 40 mV. The project's row cmrr_loaded runs it with 40 mV at vcm 0.1 and 1.4 V at every corner. On the drawn core (`signoff sim signoff/wimshunt.toml cmrr`, 2026-12-20, no mismatch) it read 109.98 dB at tt and vcm 1.4 V and 106.34 dB at slow_cold and vcm 0.1 V, against 85.3 dB before.

The single copy did not hold at slow_cold. There the loaded cmrr bench read 82.06 dB at vcm 1.4 V, and the dc bench gave 19.9965, 19.9942 and 19.978 at vcm 0, 0.75 and 1.5 V, so the gain still fell with the common mode and the copy made up for too little of CH_IN's slope. At fast_hot the gain rose slightly instead. Two causes add up.

- The copy's one 1.43 um finger has another threshold and slope than CH_IN's 9.53 um fingers. This weighs most at slow_cold, where CH_IN's NMOS runs short of overdrive at the top of the input range and its on-resistance climbs steeply.
- J moves by only 20/21 of the input's common mode, so a copy of twenty times CH_IN's on-resistance makes up for only 95 % of the slope even where the two devices agree.

In the second attempt each copy is a string of seven NMOS in series, each exactly one finger of CH_IN (w 9.533 um, l 0.45 um, gate at AVDD, body at VSS), still at the J end of each Rf. Seven fingers in series are 21 times CH_IN's three in parallel, and the 21st share makes up for the 20/21. A string of six or eight would shift the slope by a seventh of CH_IN's own, more than the single copy missed by at slow_cold, so we did not try either.

The figures below come from `signoff sim signoff/wimshunt.toml cmrr --corner CORNER --samples 0 --at vcm=VCM --at vshunt=VSHUNT` on the drawn core, 2026-12-20, without mismatch. The single copy's figures are those quoted above. The slow_cold run at vcm 1.4 V with 40 mV read the same 104.18 dB before and after the starting guess described below.

| Corner | vcm (V) | Shunt voltage (mV) | Single copy (dB) | String of seven (dB) | Gain (V/V) |
|---|---|---|---|---|---|
| slow_cold | 1.4 | 40 | 82.06 | 104.18 | 19.982 |
| slow_cold | 0.1 | 40 | 106.34 | 101.55 | 19.982 |
| tt | 1.4 | 40 | 109.98 | 102.14 | 20.045 |
| tt | 0.1 | 40 | not run | 105.90 | 20.041 |
| fast_hot | 1.4 | 40 | not run | 97.69 | 20.072 |
| fast_hot | 0.1 | 40 | not run | 96.31 | 20.064 |
| slow_cold | 1.4 | 0 | not run | 125.14 | 19.981 |
| fast_hot | 1.4 | 0 | not run | 124.84 | 20.071 |

The dc bench (`signoff sim signoff/wimshunt.toml dc --corner CORNER --samples 0 --at vcm=VCM`, same day) shows what is left of the slope. At slow_cold the gain now stays within 0.0012 over the input range, where it fell by 0.0185 before. At fast_hot it still rises a little, by 0.010 over the input range, which gives the lowest figures of the table. The offset stays between -1.8 and -0.25 uV in these runs.

| Corner | vcm 0 V | vcm 0.75 V | vcm 1.5 V |
|---|---|---|---|
| slow_cold, single copy | 19.9965 | 19.9942 | 19.978 |
| slow_cold, string of seven | 19.9822 | 19.9830 | 19.9818 |
| tt, string of seven | 20.041 | not run | not run |
| fast_hot, string of seven | 20.062 | 20.067 | 20.072 |

The string's six inner nodes touch nothing but the string's own channels. The first dc run at fast_hot and vcm 0 V stopped in the operating point with NaN on every node, where the single copy's deck converged. A cut of that deck to its first 0.2 us converged with a starting guess at J on the twelve inner nodes, and not with the same guess on ra and rb. The start file of the measurement benches now holds that guess, and the fast_hot figure at vcm 0 V above comes from the run with it.

## PSRR with current in the shunt

CH_IN's NMOS is gated from AVDD, so a supply tone moves its gate drive and with it the on-resistance of both legs alike. With current in the shunt that modulates the gain of both legs together at the tone's frequency, which chopping cannot remove, as the common mode does above. The replica strings are gated from AVDD as well, and the figures below are what they leave. The psrr bench held the shunt at zero through its tone window and never saw this (design review, finding 34).

The psrr bench takes the held shunt voltage as the parameter vshunt, as the cmrr bench does, with the gain step then down from 40 mV. The project's rows psrr_loaded (every corner), psrr_loaded_mismatch (six samples at tt) and psrr_loaded_mismatch_corners (two samples at slow_cold and fast_hot) run it with 40 mV held at vcm 0.1 and 1.4 V. The review had run only vcm 0.1 V. At 1.4 V CH_IN has the least overdrive, and there the figure is 4 to 10 dB lower. Without mismatch (`signoff sim signoff/wimshunt.toml psrr --corner tt,slow_cold,fast_hot --samples 0 --at vcm=0.1,1.4 --at vshunt=0.04`, 2026-12-21 at 20:36) it read as follows, in dB, against 132.6 to 147.3 dB with the shunt at zero.

| Corner | vcm 0.1 V | vcm 1.4 V |
|---|---|---|
| tt | 99.88 | 95.43 |
| slow_cold | 100.54 | 95.93 |
| fast_hot | 102.02 | 92.14 |

The specification's 80 dB holds with 12 dB of margin at fast_hot. The line is 16 to 50 uV on the 0.8 V output, well above the bench's floor, and the convergence record below shows it known to about 1 dB.

## Clock logic and phase generator

- The kit's Liberty lists the pins of a cell in another order than its SPICE subcircuit (sg13g2_dfrbpq_1 has CLK D Q RESET_B against Q CLK D RESET_B), and `write_spice` puts a 0 V source on aliased nets. The netlist is written from Yosys's JSON by rtl/clkdiv_spice.py, which maps every pin by name onto the kit's SPICE order.
- A counter with a DIV register took 11 flops and 576 transistors, and the divider set the cost of every transient. The counter now runs up while CHOP is low and back down while it is high, so the second half repeats the first without a register: 8 flops and about 440 transistors.
- That counter read DIV at every rising CLK edge of the low half. The divider's own bench (see below) found that a code lowered by more than one step late in the low half turned that half at the count already reached, a ratio between the old and the new one (DIV from 7 to 0 at counts 9 to 13 gave half periods of 10 to 14 CLK periods, 50 failures in all). A 4-bit register now takes DIV at the first rising edge of each chopping period, as the architecture says, and a change gives a whole period at the old ratio or at the new one. The divider grew from 8 to 12 flops and from 39 to 48 cells (695 to 974 um2 in the kit's Liberty). With DIV held, CHOP is the same edge for edge, including the first period after reset.
- The operating point failed at ss and -40 C with the divider in the deck. The phase generator decks ramp the supplies from 0 V over 0.2 us.
- The first level shifter (4 um NMOS against a 0.3 um / 1 um PMOS) did not switch at DVDD 0.9 V at the worst supply pair. It now has 8 um NMOS and 0.3 um / 2 um PMOS, and still switches at DVDD 0.8 V there.
- The first delay cell (L 2 um) gave 0.8 ns of dead time at tt. It now has L 7 um, which gives 2.7 to 3.5 ns over the corners.
- CH_FB grew to wn 5.4 um and wp 27.7 um in three fingers, six times the switch that its drivers were sized for. With the old drivers CH_FB lagged CH_IN by 40 to 110 ps. Resized from gate area at the delay table's 2 fF/um, the drivers overshot and CH_FB led CH_IN by 90 to 190 ps, because CH_FB's PMOS sit at mid-rail and conduct only over the lower part of the gate swing. The drivers are now sized from the charge of a full swing of each line with the switch terminals at their operating voltages: at tt CH_IN's ph line takes 116 fF and its phb line 0.5 fF, CH_FB's ph line 15 fF and its phb line 53 fF, each with 25 fF of wire on top. The inverter delay table then gives CH_FB a phb stage of 2.7/5.4 um and a ph stage of 1.6/3.2 um, each with the delay of the matching CH_IN stage, and the skew is 30 ps at most.
- With AVDD up and DVDD at 0 V, the phase generator deck found shifthigh at AVDD and shiftlow floating at 1.59 V (tt). The NOR behind shiftlow then drew 41 to 71 uA over the corners, and the choppers rested in phase 2, which is only what leakage happened to pick. A detector of DVDD in the AVDD domain now holds shifthigh low while DVDD is absent, as CHOP low does, so the choppers rest in phase 1 as in reset. It is an NMOS with DVDD on its gate against four 0.3/10 um PMOS in series whose gates are also on DVDD, so that with DVDD up they see only AVDD minus DVDD and draw 0.21 to 0.28 uA. A dummy NMOS on shiftlow keeps both shifter nodes equally loaded.
- CH_IN's ph stage had a single 12 um PMOS finger. It now has two, so that no device of the phase generator is wider than 10 um a finger, as the layout will draw it. Skew and dead time moved by 5 ps at most in the phase generator deck.
- The detector first lagged a 0.2 us AVDD ramp, and the phases passed through phase 2 until 0.18 us. A 13 fF MIM capacitor from AVDD to the detector's output makes it follow the ramp, and phase 1 now holds once AVDD passes about 1.1 V.

The phase generator deck (benches/phasegen.spice) drives the phase generator from a kit buffer on DVDD into copies of the five choppers at their operating voltages, with the top cell's wire loads. It measures the dead times and the CH_IN to CH_FB skew of one chopping period, then holds DVDD at 0 V for 20 us with AVDD up and ramps it over 10 us. The figures below come from `make phasegen` on 2026-12-20. Dead times are the shorter of the two edges, for the ph and the phb lines.

| Corner | CH_IN dead time, ph and phb (ns) | CH_FB dead time, ph and phb (ns) | Largest skew (ps) | Phase with DVDD at 0 V | AVDD current with DVDD at 0 V | Detector current with DVDD up (uA) |
|---|---|---|---|---|---|---|
| tt | 3.16, 3.14 | 3.14, 3.12 | 14 | phase 1 | 24 pA | 0.25 |
| slow_cold | 3.16, 3.14 | 3.18, 3.14 | 18 | phase 1 | 7 pA | 0.21 |
| fast_hot | 3.48, 3.48 | 3.44, 3.44 | 29 | phase 1 | 14 nA | 0.28 |

At every corner ph2 stays low and CH_FB's ph1 high from 0.5 us through the DVDD ramp, and the first ph2 edge is the first CHOP edge. Before the detector the same deck gave phase 2 with DVDD at 0 V at all three corners.

The function bench now also prints the timing of the chopping phases over its two windows of whole chopping periods: the duty-cycle error of the worst saved phase line, the largest CH_IN to CH_FB skew at AVDD/2, the shortest and longest dead time of CH_IN and CH_FB, and the gain seen by a converter sampling at each rising CLK edge. The runs were made on 2026-12-20, after the finger split above, with `signoff sim signoff/wimshunt.toml function --corner CORNER --samples 0 --out DIR`. Each also runs AVDD at 3.6 V for the level shifter's row. Runs before the split gave the same figures within 0.06 ns and 0.001 V/V.

| Corner | gain_vv | sampled_gain_vv | duty_error | skew_ns | dead_min_ns | dead_max_ns |
|---|---|---|---|---|---|---|
| tt | 20.024 | 20.085 | 3.3e-4 | 0.030 | 3.12 | 3.19 |
| tt, AVDD 3.6 V | 20.025 | 20.082 | 3.0e-4 | 0.026 | 2.87 | 2.94 |
| fast_hot | 20.051 | 20.116 | 3.7e-4 | 0.040 | 3.43 | 3.51 |
| slow_cold, full supplies from t = 0 | 19.969 | 19.983 | 3.2e-4 | 0.028 | 3.10 | 3.19 |

The duty-cycle error is mostly the dead time itself, since each ph line is high for half a period less the dead time and each phb line for half a period more: 3.1 ns in 10 us is 3.1e-4 of the 5e-4 limit, and a dead time much beyond 4.5 ns would break that row at N = 20. The sampled gain lies 0.3 % above the continuous mean at both corners, as the design review of the first whole circuit expected from the dip and overshoot after each chopping edge, and leaves 0.4 % to the limit at fast_hot.

At slow_cold both function runs (AVDD 3.0 V and 3.6 V) stopped with "timestep too small" at the clock buffer's internal node, 0.52 us (AVDD 3.0 V) and 0.46 us (AVDD 3.6 V) into the supply ramp, as every transient at slow_cold has so far, so the five new rows stand in signoff/pending for that corner. The last row of the table comes from a variant of the function deck, built under build/scratch and run with `signoff sim` on 2026-12-20, that holds both supplies at their full value from t = 0 with reset released at 1 us and sets rshunt to 1e12, as the benches will start. It ran through at slow_cold, and every timing figure holds there too.

## Divider's own verification and flow

The divider has its own self-checking bench (logic/wimshunt_clkdiv_bench.sv), `make logic`, which the sign-off runs as the command bench logic. Its reference is written apart from the RTL: it counts falling CLK edges between CHOP edges against N/2 = min(16 + 2 DIV, 32)/2, and after a DIV change accepts only the half period of a code that has stood since the start of the previous high half. It checks that both halves of each period are equal, that every CHOP edge lies on a falling CLK edge, that CHOP is low 1 ps after RST_N falls and stays low in reset, and that the first low half starts on the falling edge after the synchroniser's two rising edges. It drives every code 0 to 15, 14 pairs of codes changed at every CLK period of a chopping period in both CLK phases, reset at every point of a period for three codes, held 0 to 3 CLK periods and released either 1 ns before a falling edge or at a drawn instant, and CLK stopped at every point for 1 to 20 us, some stops with a reset pulse or a DIV change inside. Its own random draws have a fixed seed. It checks 3,494 chopping periods in each view and prints failures. The reset test (logic/wimshunt_clkdiv_reset.sv) runs in Icarus on the RTL and on the gate netlist with the kit's cell models, starting with every pin and flop unknown, asserts reset with CLK unknown, stopped low, running and stopped high, and samples CHOP every 37 ns at times that never meet an edge, 8,036 samples in each view. It prints unknown_outputs. The bench found the DIV fault of the counter described above. By hand, on copies of the tree, three more slips were caught: one synchroniser flop (513 failures), codes 9 to 15 not held at 32 (1,872), and the CHOP flop without its reset (8,046 unknown outputs). One run of `make logic` took 12 to 15 s with the RTL view alone, almost all of it Verilator's build.

The datasheet gives logic_bench the view "RTL and gate netlist", while the bench ran only the RTL. It now runs in two views from the same file: the RTL in Verilator, and Yosys's gate netlist (build/clkdiv/wimshunt_clkdiv.v, the synthesis of every transistor bench) with the kit's Verilog cell models in Icarus (`iverilog -g2012`, `vvp`). The cell models' specify blocks are not elaborated, so the gate view runs at zero delay like the RTL. wimshunt/logic.py reads the summary lines of the two bench runs and the two reset runs, prints each view's failures and chopping periods, and prints failures as the sum of both views, so logic_bench fails if either view fails. A view whose build or run stopped, or whose log has no summary line, a garbled one or two of them, fails the target, and no figure is printed. We ran it on 2026-12-21 at 20:36 (UTC) in this tree, and through `signoff sim signoff/wimshunt.toml logic --corner tt --samples 0` at 20:39, which read failures = 0 and unknown_outputs = 0 with both rows met.

| Run | RTL in Verilator | Gate netlist in Icarus | failures |
|---|---|---|---|
| Clean tree | 0 failures in 3,494 periods | 0 failures in 3,494 periods | 0 |
| CHOP flop on the rising edge (tests/faults/clkdiv_chop_rising_edge.patch) | 28,222 failures in 9,141 periods | 28,222 failures in 9,141 periods | 56,444 |
| One NAND2 of the gate netlist made a NOR2 (by hand, gate netlist only) | 0 failures in 3,494 periods | 3,869 failures in 0 periods | 3,869 |

The two views agree on every period of the clean bench and in the count of the planted fault, so the bench finds no difference between the gate netlist and the RTL. The fault runs were made on copies of the tree under /tmp with its build, the patch applied there, on 2026-12-21 at 20:37 and 20:38. `make logic` took 11.2 to 12.2 s before (three runs on 2026-12-21 from 20:33, netlist built) and 11.1 to 14.0 s with the gate view (four runs from 20:34), on a machine shared with other runs (load 4 to 5). Timed alone at 20:38, the gate view's own steps take 2.0 to 2.6 s: its Icarus build under 0.1 s, its vvp run 1.8 to 2.4 s and the summary 0.2 s. The spread of Verilator's build under that load is as large.

The flow script, flow/run_flow.sh (`make flow`, the sign-off's command bench flow), runs the stock OpenROAD flow on the divider's RTL with the kit's own Liberty (typical for synthesis, slow at 1.08 V and 125 C and fast at 1.32 V and -40 C for repair), then times the routed design with its extracted parasitics at each corner alone, with a 5 % derate on cells and nets, and counts the router's violations with OpenROAD's own check on the final layout, fill included. It prints the worst slack of the two corners, and fails when a figure is missing or unparsed. The SDC (flow/wimshunt_clkdiv.sdc) has the 500 ns clock, 0.2 ns setup and 0.05 ns hold uncertainty, a kit buffer driving every input and 20 fF on CHOP (the phase generator's inverter and shifter gate with the wire). DIV comes from a host register on the rising CLK edge (0 to 100 ns), CHOP must settle 125 ns before the next rising edge, and RST_N, asserted asynchronously and released through two flops, has no removal check and a 10 ns bound on its path from the pin. The settings from the kit's known traps are in flow/config.mk: a 140 um die with a 100 um core for the power ring, clock tree clusters of 8, timing repair after the tree is built, the tracks on the cells' grid and fill cells without decap cells. On the 12-flop divider (`make flow`, 2026-12-21, 15:38) the setup slack was 9.309 ns at slow and 9.711 ns at fast, the hold slack 0.377 and 0.129 ns, and the router left no violation. The worst setup path is the 10 ns bound on RST_N; the clocked paths have 124 ns and more. The flow took about a minute on two cores.

- The first SDC gave RST_N a 100 ns input delay beside its 10 ns bound. OpenSTA counts the input delay in a max-delay path, so the setup slack read -90.6 ns and the repair gave up (RSZ-0062). RST_N's input delay is now 0.
- The logic bench first counted a CHOP event that Verilator raises at time zero as a failure. It now starts in reset.
- Icarus 13 could not compile the bench: its table of 14 DIV pairs was an unpacked array parameter, and a packed one fails too ("sorry: ... array parameters are not supported yet"). The pairs are now one flat vector of from and to digits read by a small function, with the same pairs in the same order, and Verilator checks the same 3,494 periods as before.

## Start-up records

Two records of power-up are make targets outside the CI check. Each runs the startup bench with `signoff sim` at tt, at vcm 0.1 and 1.4 V with +40 mV applied, and sets the bench's sequence by its parameters: the supply ramp (ramp), DVDD's delay behind AVDD (dvdddelay), the reset release (release) and its rise (resetrise), and the end of the run (stop). The settle figure is the time from t = 0 until the chopping-period average stays within 1 % of 0.8 V, the output common mode within 50 mV of AVDD/2 and ph1 toggles.

- `make startup-order`: AVDD ramps over 10 us, DVDD from 20 to 30 us, and reset is released at 40.25 us.
- `make startup-slow`: both supplies ramp over 1 ms, first with reset held until both are up (released at 1000.25 us), then with the reset pin rising from 20.25 us to 1 ms behind DVDD, as a pin pulled up to DVDD would.

| Record | Run | vcm 0.1 V | vcm 1.4 V |
|---|---|---|---|
| AVDD before DVDD | `make startup-order`, 2026-12-20, transistor view | 51 us | 51 us |
| AVDD before DVDD | `make startup-order`, 2026-12-21, Icarus view | 51.5 us | 51.5 us |
| Both supplies over 1 ms, reset pulled up | `make startup-slow`, 2026-12-20, transistor view | stopped at 319 us | stopped at 334 us |
| Both supplies over 1 ms, reset pulled up | `make startup-slow`, 2026-12-21, Icarus view | stopped at 516.4 us | stopped at 516.4 us |
| Both supplies over 1 ms, reset held until both are up | `make startup-slow`, 2026-12-21, Icarus view | 1011.5 us | 1011.5 us |

While DVDD is absent or still ramping, and until reset is released, the choppers rest in phase 1 and the amplifier already holds 0.800 V across its outputs. The order runs and the 1 ms runs with reset held settle 11.25 us after the release of reset, as the startup bench does after its own.

The 1 ms record with the reset pin pulled up still stops. In the Icarus view both common modes stopped at 516.4 us with "timestep too small", ngspice naming shp, the shunt node, as the trouble node. A copy of the run's deck cut to 500 to 516.5 us, with the clock, reset, supplies, CHOP and the phase lines saved, shows the sequence. The bridges' threshold is half the nominal DVDD, 0.6 V, which CLK's high level passes once DVDD is above about 0.6 V. RST_N passes it at 510.1 us, and the divider then counts its first half period. The first chopping edge leaves the kit buffer at 516.25 us with DVDD at 0.62 V, and 0.2 us later, with the phases still in phase 1, the run stops. The level shifter was shown to switch down to DVDD 0.8 V, and its input here swings 0.62 V. The transistor view stopped earlier, at DVDD 0.38 to 0.40 V, where its own logic begins to run. Both say that the divider must not run before DVDD is within its range, so the host holds RST_N low until both supplies are up, which the run with reset held covers.

## Over-range recovery

A PMIC's shunt sees overcurrent and short circuits, so we keep a record of how the amplifier comes back from them. `make overrange` runs benches/overrange.spice, a record bench outside the CI check, at the three corners, at vcm 0.1 and 1.4 V and at two over-range levels set by the deck parameter overrange. The deck holds +40 mV (4 A) across the shunt, ramps over 1 us from the third chopping edge (26.25 us) to the over-range level, holds it for 20 us and ramps back to +40 mV, which it reaches at 48.25 us. It then runs 80 us more. The levels are +0.5 V (50 A, ten times full scale, which rails the outputs) and -0.1 V (reverse current of 10 A). The divider is the gate netlist in Icarus, with the cmrr bench's tolerance (1e-4) and its 50 ns step limit.

The measurement (`python -m wimshunt.measure overrange`) prints these figures.

- recovery_us is the time from the end of the return until the running mean of OUTP - OUTN over one chopping period is within 1 % of its mean over the period before the over-range, and stays there. The running mean is evaluated every 0.1 us. A run whose mean is not back at least one period before the end prints 1000 and a "check failed" line. The mean spans 10 us, so a loop that came back at once still reads about 10 us, and the figure less 10 us is the loop's own recovery.
- latch_mv is the largest shift of a loop node's period mean, over the last chopping period of the run against the period before the over-range. The nodes are J1 and J2, the pair's gates behind CH1 (g1, g2), the folding nodes (f1, f2), the first stage's outputs before CH2 (o1, o2), the second stage's gates after it (x1, x2), and the CMFB's sense and control nodes (sense, cmc). latched_nodes counts the nodes shifted by more than 10 mV or whose mean at the end lies within 50 mV of VSS or AVDD.
- The run also fails when the gain before the over-range lies outside 18 to 22, an output comes within 0.3 V of a rail before it, or ph1 does not rise once a chopping period from the first chopping edge to the end.

The figures below come from `make overrange` on 2026-12-21, run from 20:36:56 to 20:40:15 (12 runs, three at a time), on the drawn core's extraction without mismatch. The output during the over-range, and the outputs' levels below, are means over its last 18 us, read from the same runs' data.

| Corner | vcm (V) | Over-range (mV) | OUTP - OUTN during it (V) | recovery_us | latch_mv | latched_nodes |
|---|---|---|---|---|---|---|
| tt | 0.1 | +500 | 3.211 | 11.2 | 5.9e-8 | 0 |
| tt | 1.4 | +500 | 3.221 | 11.3 | 5.2e-8 | 0 |
| tt | 0.1 | -100 | -1.944 | 10.3 | 6.9e-8 | 0 |
| tt | 1.4 | -100 | -1.945 | 10.3 | 5.8e-8 | 0 |
| slow_cold | 0.1 | +500 | 2.933 | 11.1 | 2.7e-7 | 0 |
| slow_cold | 1.4 | +500 | 2.940 | 11.1 | 2.8e-7 | 0 |
| slow_cold | 0.1 | -100 | -1.936 | 10.2 | 2.9e-7 | 0 |
| slow_cold | 1.4 | -100 | -1.938 | 10.2 | 2.8e-7 | 0 |
| fast_hot | 0.1 | +500 | 3.454 | 11.6 | 1.1e-7 | 0 |
| fast_hot | 1.4 | +500 | 3.479 | 11.6 | 6.4e-8 | 0 |
| fast_hot | 0.1 | -100 | -1.949 | 10.6 | 1.2e-7 | 0 |
| fast_hot | 1.4 | -100 | -1.949 | 10.6 | 6.5e-8 | 0 |

Every case recovered and none latched. The worst recovery is 11.6 us, at fast_hot with +0.5 V at both common modes, so the loop itself needs 1.1 to 1.6 us after the rails and 0.2 to 0.6 us after reverse current. The worst latch figure is 2.9e-7 mV (slow_cold, -0.1 V, vcm 0.1 V). The mean at the end equals the mean before to six digits in every case, 0.7993 to 0.8029 V. ph1 rose 12 times in every run.

- At +0.5 V the outputs rail. Over the hold OUTN's mean sits 5 to 9 mV above VSS and OUTP's 12 to 75 mV below AVDD. In a first run of the tt case at vcm 0.1 V (`signoff sim` at 20:34, same deck and figures), the saved nodes at 30 and 40 us show the first stage railed too: o1 at AVDD and o2 and x1 at 0.05 V, with J1 and J2 0.32 V apart. The chopping went on through it, and 1.75 us after the return the output was back near 0.8 V.
- At -0.1 V the outputs do not rail. Over the hold OUTP's mean sits 0.50 to 0.80 V above VSS and OUTN's 0.49 to 0.79 V below AVDD over the corners.
- The stop 80 us after the return leaves about 68 us of margin over the slowest case.
- The rhigh units of the compensation zeros (xz1, xz2) report voltages beyond vmax in the tt and fast_hot runs, during the operating point's search and before the transient, as the kit and tool notes describe for the whole circuit's search.

## Standard cells in long transients

Long transients with the divider ended at random with "timestep too small", 0.3 to 0.4 ns into a CLK edge, most often at the internal node of the clock buffer. Newton failed there at every step size, so the run could not recover. None of these helped: trap or gear of order 1, 2 or 6, reltol from 1e-4 to 5e-3, itl4 of 100, gmin, rshunt, abstol and vntol, chgtol, KLU, pivot tolerances, RC or sine clock sources, a larger buffer, 2 fF on every net of the divider, or the tie cell replaced by DVDD. The kit's buffer alone and four flops alone ran 100 us without trouble.

The runs that got through stepped into the edges finely, so the fixture now forces time points every 0.1 ns over the first 1.8 ns of each CLK edge, from a PWL source that drives only its own resistor. With it the divider and buffer alone ran 40 us at gear with reltol 1e-4 and 1e-3 and at trap with reltol 1e-3, where each had failed between 1.5 and 12.5 us before (runs of 2026-12-19). A sparser set, every 0.2 ns over 1.2 ns, saved 13 % of the time but failed in the first sign-off run, at 18.5 us in one mismatch sample and during the supply ramp in five more runs, so the 0.1 ns set stayed. With it the same cases ran through. The failure is not understood. In the CI check of 2026-12-19 it came back in 10 of the 80 runs: every transient at slow_cold but the start-up bench and the dc bench at vcm 0.75 V stopped 0.43 to 0.54 us into the 1 us supply ramp, and two mismatch samples at tt stopped at 0.30 and 0.35 us. The start-up bench, whose supplies ramp over 10 us, finished at every corner. The trouble node is mostly shp, the top of the shunt, or the clock buffer's internal node, and the last node voltages are NaN, so some model returns NaN on a Newton iterate and every later attempt fails. Replacing every rhigh by an ideal resistor did not help. Holding the clock until both supplies are up (first edge at 2 us) let four of six failing runs through in a 6 us test, and a 5 us ramp three of six; neither is in the benches yet. The rows concerned stood in signoff/pending with the figures of the runs that finished, until the benches started from the operating point at full supply (see the starting point of the measurement benches below). The forced time points were every 0.2 ns over the same 1.8 ns for a while (see the cost of the CI check) and are every 0.1 ns over 2 ns again since the replica strings (see the starting point of the measurement benches). The cheaper settings tried since are in the cost of the CI check.

## Operating point

- With the phase generator's latch and the divider's flops in the deck, the DC operating point failed at tt (gmin and source stepping and the transient fallback). The transient benches first ramped AVDD and DVDD from 0 V over 1 us, which later failed at slow_cold. The benches now start from the operating point at full supply (see the starting point of the measurement benches below).
- The noise and stability benches need a real operating point. Their search ended in NaN until they were given starting guesses: both outputs (and the probe's nodes) at AVDD/2, and the level shifter in its reset state.
- At -40 C the search still failed at slow_cold and fast_hot. KLU found the point at once but cannot run .noise. Sparse pivoting that favours stability (pivrel 0.5) then found it at those corners and lost it at tt and -40 C. The sign-off options now carry rshunt 1e12 instead, and the noise bench converged with it at tt at both temperatures (`signoff sim` of the noise bench, 2026-12-20: 46.4 and 60.2 nV/rtHz at -40 and 125 C).
- The noise bench first stopped because its input source had no AC magnitude. It is now set to 1 before the analysis.
- In the CI check of 2026-12-20 mismatch sample 5 at tt failed its operating point in every transient, and the noise bench failed its own at slow_cold, 125 C and vcm 1.5 V. In cuts of every transient of that check to their first 1.2 us, KLU found sample 5's point at vcm 0 V but lost samples 4 and 5 at vcm 1.5 V, and Sparse with pivrel 0.1 lost three cmrr runs. What found every point, in all 71 cuts with the replica strings in the core, was ngspice's last resort made finer: where gmin and source stepping fail, it runs a transient to the operating point, and at 10 ns steps instead of its default 100 ns (`optran 1 1 1 10n 10u 0` in the sign-off's init lines) that transient converges. The transients stay on Sparse (see the starting point of the measurement benches for why not KLU). In the CI check of 2026-12-20 at 20:48 six operating points came from that transient: four transients (cmrr at fast_hot, vcm 1.4 V, sample 1 and at tt, vcm 1.4 V, sample 5, psrr at fast_hot and at tt, sample 5) and the two noise runs at slow_cold and 125 C. signoff notes that such a point may leave a node unsettled. The transients run 3 us from the release of reset before their first window, and each of those runs read a figure within the spread of its row. The noise bench, whose .noise needs Sparse anyway, finds its point with stronger pivoting (pivrel 0.1), with which all 12 noise runs of the three corners converged (`signoff sim` of the noise bench, 2026-12-20, 41.7 to 65.5 nV/rtHz).

## Starting point of the measurement benches

The first CI checks lost every transient at slow_cold in the supply ramp. While the supplies are low every switch is open, so the nodes between the choppers (the gates of the OTA pair, the nodes between CH_VG and CH1, the second stage's gates behind CH2) hang on leakage alone, and ngspice ends with NaN on every node. The start-up bench, whose supplies ramp over 10 us, finished because its steps stay small through that region. The measurement benches now start from the operating point with both supplies at their full value and reset held, and release reset at 1 us (benches/wimshunt_start.spice). The start-up bench alone judges power-up.

The operating point at full supply did not converge alone either. We cut the decks to the operating point (about 20 s a try) and looked for a floating node by putting 1 Tohm from every node of one block to ground at a time. At slow_cold any one of the phase generator, the divider, the delay cells or the drivers made it converge, and with the drawn core any one of the core or the divider, so no single node is to blame. Other settings behaved as follows (2026-12-20, slow_cold dc at vcm 0 V, tt function at AVDD 3.3 and 3.6 V):

| Setting | slow_cold dc | tt function | tt function, AVDD 3.6 V |
|---|---|---|---|
| none | not run | fails | not run |
| pivrel 0.5 (the noise bench's former setting) | fails | fails | converges |
| rshunt 1e12 | converges | converges | fails |
| rshunt 1e12 with pivrel 0.5 | converges | fails | converges |
| starting guesses on the outputs and the level shifter | fails | converges | not run |
| rshunt 1e12 with the starting guesses | converges | converges | converges |
| rshunt 1e12 with KLU | converges | converges | converges |

We keep rshunt 1e12 in the sign-off options and the starting guesses in the start file, and dropped pivrel. The shunt draws at most 3.6 pA from a node. `make shunt-compare` ran the function, dc, cmrr and psrr benches at tt and vcm 0.75 V on 2026-12-20, on the core with its single replica copy and while the start file still selected KLU, as then signed off, without the shunt, with a ten times weaker one, and with Sparse in place of KLU:

| Setting | function gain | function, AVDD 3.6 V | dc gain | dc offset | cmrr | cmrr, 40 mV held | psrr |
|---|---|---|---|---|---|---|---|
| rshunt 1e12 and KLU | 20.0477 | 20.0483 | 20.0458 | -1.3799 uV | 124.40 dB | 94.31 dB | 132.84 dB |
| no shunt, KLU | 20.0476 | 20.0480 | 20.0457 | -1.3824 uV | 124.28 dB | 94.77 dB | not finished |
| rshunt 1e13, KLU | 20.0477 | 20.0478 | 20.0457 | -1.3822 uV | 124.35 dB | 94.67 dB | 132.06 dB |
| rshunt 1e12 and Sparse (as signed off now) | 20.0477 | 20.0483 | 20.0458 | -1.3799 uV | 124.40 dB | 94.28 dB | 132.85 dB |

The psrr run without the shunt did not finish: it stopped at signoff's 30 minute limit on the loaded machine, and a rerun alone had used 25 CPU minutes, three times a whole psrr run, when we ended it. Gains agree within 0.0005 V/V (25 ppm), offsets within 3 nV and sampled gains within 0.0001 V/V. The solver does not move a figure. The shunt moves the loaded CMRR by 0.4 dB at 94 dB, where the 20 kHz line is 40 uV, and the other rejections by less than 0.8 dB at 124 and 132 dB, where the line is a few microvolts. None of these changes a verdict. The comparison was not repeated with the replica strings and the finer CLK breakpoints.

Without the forced time points at each CLK edge the runs still stopped, now mid-run, at the clock buffer's internal node 0.1 to 0.8 ns into a CLK edge. In a 29 us cut of the tt function deck at AVDD 3.6 V that stops at 28.5 us, none of these ran through: trtol 20, trap, trap with xmu 0.45, rshunt 1e12, KLU, and the 10 mOhm shunt written as a current-controlled source. Each moved the stop to another edge. Clock and reset levels 1 mV inside the rails let four failing cuts through and then failed in the next deck, so they are not in the fixture. The forced time points stay. With the drawn core a cmrr run at tt, vcm 0.1 V stopped twice at 8.4 ns after a falling CLK edge, with the phase drivers switching, and stopped at the same point with KLU, with gmin 1e-15 and with the 26 floating rhigh body nets of the extraction taken out, so a device model returns NaN there. The start file therefore also forces time points every 0.2 ns from 3 to 17 ns after each chopping edge (at 1.75 us plus multiples of 5 us once reset is released at 1 us), and with them the same cut ran through.

Reading ngspice's source gives a likely reason why a run never recovers once it stops converging. After a rejected step its built-in devices restart from the last accepted solution, while the loader of the Verilog-A devices (PSP103 transistors and the r3_cmc resistors of rhigh) evaluates them at the last Newton iterate. One diverged iterate therefore poisons every retry, down to steps of 2.5e-20 s. A failing cut printed vmax warnings from rhigh units all over the core just before it stopped, so the iterate had left the circuit's range everywhere at once. The forced time points keep the Newton steps at the edges short enough that no iterate diverges. Four 40 us cuts of the tt cmrr deck without them (vcm 0.4 and 1.0 V, with and without abstol 1e-10) all stopped within 4 to 10.5 us, and five of six more, with clock and reset 1 mV inside the rails, with gmin 1e-10 or with maxord 1, stopped within 10 to 21.5 us (2026-12-20). The sixth, with maxord 1, was ended unfinished to free the machine, and its twin at the other common mode had stopped at 10 us. The forced points stay.

Every 0.2 ns over 1.8 ns was not enough once the replica strings were in the core. In the CI check of 2026-12-20 at 19:41 (strings, KLU, CLK points every 0.2 ns) three slow_cold transients stopped at CLK edges at the clock buffer: psrr at 36.0 us, and cmrr at vcm 1.4 V and psrr in mismatch sample 1, both at 51.75 us. Cuts of the first two with Sparse stopped as well, at 36.0 and 31.75 us. The same cuts ran through with the single-copy core, with points every 0.1 ns over 2 ns, and with points every 0.2 ns over 2.4 ns. The fixture now forces them every 0.1 ns over 2 ns, the densest of these. KLU left the start file: it did not cause the stops, the finer transient to the operating point finds every point with Sparse, and Sparse ran the earlier checks without a stop at an edge.

The operating point is settled at t = 0 with reset held. The measurement benches release reset at 0.25 us, and the divider's synchroniser (two CLK periods) and half a chopping period of its count put the first chopping edge at 6.25 us for N = 20 (1.25 us plus half a chopping period for any N). Every window starts on that edge, so that it holds whole half periods, each with the settling that follows its edge, and none of the static phase before chopping (see the cost of the CI check for what a window that starts earlier reads). The window after the gain step starts 3 us after the step's 1 us ramp, and in the dc runs of the CI check of 2026-12-20 the gain over such a window agreed with later windows within 1e-5. dc and function take 30.25 us (one chopping period from 6.25 us, the step at 16.25 us, one chopping period), cmrr and psrr 70.25 us (one tone period from 6.25 to 56.25 us, the step, then one chopping period; the cmrr deck takes other ratios and tones, see the model on held-aside cases), current 26.25 us, and startup 50 us with its own release at 20.25 us.

## Cost of the CI check

With the drawn core, the mismatch rows at the extreme corners and the loaded CMRR row, the check holds about 80 transients. A first whole run on 2026-12-20 (clone of the tree, 8 runs at a time) took 10 to 13 minutes for each cmrr transient and 13 to 15 minutes for each function transient at the settings of the first cut, which put the check near two hours. In the function run at tt, 68 % of the 29,000 time points lay in the first 2 ns of a CLK edge, about 83 for each edge, because ngspice restarts with a short step after every forced time point. We measured 12 us slices of the tt function deck with the drawn core under the same load (CPU seconds):

| Variant | Time points | CPU s |
|---|---|---|
| as in the first whole run | 5994 | 124 |
| forced CLK points every 0.2 ns instead of 0.1 ns | 4806 | 104 |
| forced CLK points every 0.15 ns | 5347 | 111 |
| schematic core instead of the extraction | 5995 | 85 (other load) |
| no forced points at the phase changes | 5111 | 81 (other load) |
| reltol 1e-3, abstol 1e-10 or trtol 20 | 5937 to 5993 | 102 to 104 (other load) |

The extraction and the loose tolerances cost or save little, since the forced points set the steps at the edges. We took three cuts that keep every row and condition:

- The forced CLK points are every 0.2 ns over the same 1.8 ns. The earlier sparser set (0.2 ns over 1.2 ns) lost one mismatch run in the first CI check, so this is the setting to watch.
- dc and function take one chopping period for each window instead of two, with the gain step at 20 us, so they run 40 us. Offset and gain are taken over whole chopping periods in both, and the outputs have 3.25 us of chopping before the first window and 9 us after the step.
- The planted CH_FB phase fault is judged by the project's row cmrr_typical, one cmrr run at tt and vcm 0.1 V that the cmrr row makes too, because a fault reruns its row at every corner and common mode. With the fault the loop latches and that run reads 0 dB.

The CI check of 2026-12-20 (`.ci/run` in a clean clone, 13:45 to 15:05, with the crossings running at low priority beside it for part of the time) took 79 minutes: about 1 minute to build and test, 1 minute for the drawn core's configuration, 68 minutes for the spec check (80 transients) and 11 minutes for the planted fault's single cmrr run. That is within CI's limit and well over the 45 minutes aimed at. The next cuts to measure are KLU, which converged every operating point that we tried, and dropping the forced CLK points once the cause of the failures at the edges is found.


On 2026-12-20 we cut the check further, keeping every row and condition:

- The windows start at 4 us and the window after the gain step 3 us after its ramp (see the starting point of the measurement benches). dc and function run 28 us instead of 40, cmrr and psrr 68 us instead of 80, current 24 us instead of 60, and startup twice 50 us instead of twice 60. That is 3,600 us of transient where there were 4,500.
- Other settings were measured on a 12 us slice of the tt cmrr deck and not taken. Forced CLK points every 0.3 ns cut the time points by 19 % (3,893 of 4,823), and dropping the forced points at the phase changes by 18 % (3,971), but each widens the steps where runs stopped before. A maximum step of 50 or 100 ns saved only 6 to 7 % of the time points. A smooth step limit at each CLK edge (a capacitor on a Gaussian source, without breakpoints) cut them by 70 % and stopped at 4.5 us at the clock buffer. KLU left the time points unchanged.

The divider's standard cells take most of each Newton iteration (some 450 PSP transistors against about 150 in the analog path), and the forced points take most of the time points, so the cost of the check follows the number of CLK edges simulated.

| CI check | Settings | Spec check | Planted fault | Whole check | Verdict of the models configuration |
|---|---|---|---|---|---|
| 2026-12-20 15:09, clone of 9ee5f90 | single replica copy, 80 us rejection runs, CLK points every 0.2 ns | 67 min | 8 min | 76 min | SIGNOFF OPEN |
| 2026-12-20 19:41, clone of 1787663 | replica strings, shorter benches, KLU, CLK points every 0.2 ns | 50.7 min | 7.2 min | 58.6 min | SIGNOFF FAIL (three runs stopped at CLK edges) |
| 2026-12-20 20:48, clone of d135378 | replica strings, shorter benches, Sparse, CLK points every 0.1 ns | 81.8 min | 9.0 min | 91.6 min | SIGNOFF OPEN |
| 2026-12-21 00:53, clone of 6401373 | as at 20:48, one parameter for the strings' starting guesses | 91.1 min | 12.2 min | 104.1 min | SIGNOFF OPEN, the same figures as at 20:48 |
| 2026-12-21 02:38, clone of e7b3aa3 | as at 00:53, make ratios checked by a grep count | 79.2 min | 10.8 min | 90.8 min | SIGNOFF OPEN, the same figures |
| 2026-12-21 10:07, clone of 070c0c2 | divider in Icarus in dc, cmrr, psrr, noise and startup, rejection tolerances from the convergence record, 115 runs | 25.4 min | 1.9 min | 28.6 min | SIGNOFF OPEN |
| 2026-12-21 10:47, clone of fe847bc | as at 10:07, and the stability bench in Icarus with four copies of the loop | 28.2 min | 1.9 min | 31.4 min | SIGNOFF OPEN, the same figures |
| 2026-12-21 13:44, clone of f89460f | windows from the first chopping edge, sine clock in the Icarus transients, unloaded cmrr at 3e-4, psrr at 1e-4 | 9.9 min | 0.5 min | 11.4 min | SIGNOFF OPEN |
| 2026-12-21 14:24, clone of e1afce2 | as at 13:44, every cmrr row at 1e-4 and psrr at 3e-5 | 11.5 min | 0.9 min | 13.2 min | SIGNOFF OPEN |

The check of 2026-12-21 ran the same circuit as the one at 20:48 and took 13 % longer, in every bench alike, so the machine's speed moves these times by that much. The 20:48 check took 61 % longer than the 19:41 check. In 12 us slices of the tt cmrr deck, four at a time on an otherwise idle machine (2026-12-20), KLU saved 8 % against Sparse with the same 19,234 Newton iterations, and CLK points every 0.2 ns over 2.4 ns saved 18 % of the time points and 19 % of the time against every 0.1 ns over 2 ns. The two together explain less than half of the difference between the two checks, and we have not found the rest. In the slice, 87 % of the time went to evaluating the devices, 7 % to factoring the matrix and 3 % to solving it.

We looked on 2026-12-20 and 21 for a cheaper way through the CLK edges, each setting on the cmrr and psrr benches at slow_cold, the corner where the stops come, with `signoff sim` and its six mismatch samples (23 transients each):

| Setting | Time points per half CLK period, tt | slow_cold transients that stopped |
|---|---|---|
| CLK points every 0.1 ns over 2 ns, 1 ns source edges (signed off) | 134 | none in the CI check of 2026-12-20 at 20:48 |
| CLK points every 0.2 ns over 2.4 ns, KLU | 109 | 2 of 23, both mismatch sample 1, at 61.75 us, 1.6 ns into a CLK edge |
| no CLK points, 50 ps source edges | 55 | 23 of 23, 16 at 4.0 us |
| no CLK points, 200 ps source edges | not measured | 23 of 23, 12 at 4.0 us |

With 50 ps source edges and no forced CLK points, two 24 us cuts of the tt cmrr deck (vcm 0.4 and 1.0 V) ran through with 2.5 times fewer time points, where with 1 ns edges they had stopped at 13.0 and 19.75 us. At slow_cold the same setting stopped in every run, 18 of them at the clock buffer's inner node and 16 right at the start of the rising CLK edge at 4.0 us. In 10 us cuts of the slow_cold cmrr deck at vcm 1.4 V, edges of 100 and 500 ps stopped at that edge as well, while 200 ps and 1 ns edges without forced points got through it. Nothing in the divider is special at that edge (its count goes from 4 to 5). With 1 ns edges and no forced CLK points, chgtol 1e-15 or 1e-16 and itl4 10 stopped the same tt cuts as before, between 9.0 and 20.0 us. With 50 ps edges and the forced points at the phase changes taken out as well, 40 us cuts of the tt cmrr deck stopped at 35.5 us (vcm 0.1 V) and 18.0 us (vcm 1.4 V). The signed-off setting stayed, and with it the check stayed near 90 minutes.

With the divider in Icarus (see the digital view of the divider) the check of 2026-12-21 at 10:07 took 28.6 minutes, on 8 cores with nothing else running. Its 115 runs took 199 minutes of run time between them:

| Bench | Runs | Run time | Longest run |
|---|---|---|---|
| cmrr | 48 | 98.4 min | 2.9 min (fast_hot, 40 mV held, reltol 1e-4) |
| psrr | 13 | 37.6 min | 3.3 min (fast_hot, reltol 3e-5) |
| function (transistors) | 4 | 26.9 min | 7.0 min (slow_cold) |
| dc | 25 | 19.5 min | 1.0 min |
| startup | 6 | 7.3 min | 1.4 min |
| current (transistors) | 1 | 5.2 min | 5.2 min |
| stability (transistors) | 6 | 3.2 min | 0.9 min |
| noise | 12 | 0.5 min | 0.1 min |

The planted fault's single cmrr run took 1.9 minutes, and building, the unit tests and the core's configuration the rest. The check of fe847bc at 10:47 ran the same benches but the stability bench's four copies (6 runs, 3.8 minutes of run time against 3.2) and took 31.4 minutes: every bench took about a tenth longer (cmrr 106.7 minutes of run time, psrr 44.4, dc 23.6, function 29.0), so the machine's speed moves the check across the 30 minutes aimed at. Two cuts were estimated: the Icarus runs without the forced time points at the phase changes took about 3 % less time in four cmrr runs at slow_cold, and windows from 2 us instead of 4 us would shorten every measurement bench by 2 us, together about 2 minutes of the check. We tried both in a check of 56681b7 (2026-12-21 at 11:22), which was not landed. The spec check took 26.4 minutes, but the rejection rows failed: the loaded CMRR read 64 to 70 dB at every corner and sample, cmrr_mismatch 81.2 dB worst and psrr_mismatch_corners 78.3 dB, with an offset sample at -33.4 uV. The divider holds phase 1 until its first chopping edge at 6.75 us, and a window from 2 us holds 4.75 us of that, where the landed window from 4 us holds 2.75 us. The same check also dropped the forced points, which change only the time steps, so the interval before chopping starts is the likely cause, not yet shown apart. It stood in signoff/pending (rejection_window) until the measurement below showed it apart. The rows with current in the shunt (reltol 1e-4) and the psrr rows (3e-5) run at the settings that the convergence record requires, each about a third slower than at 3e-4.

We then measured the windows apart from the forced points (2026-12-21, `signoff sim` at tt, vcm 0.1 V, 40 mV held, reltol 1e-4, the windows recomputed from the same runs). Each chopping edge sets off a settling transient of the output (see the settling after the chopping edges), and its mean over the half period is part of the chopped output, 1.45 mV on 0.80 V in this run. A tone window of whole half periods that starts before the first edge puts the static phase 1 before chopping in place of the start of one half period, and the 20 kHz line reads the missing transient. One tone period read 110.46 dB from the first chopping edge, 110.09 dB from 2.75 us before it (the landed windows) and 66.47 dB from 4.75 us before it (the windows of 56681b7). Without the forced points at the phase changes the run read 111.48 dB. The interval before chopping caused the failed check, and every window now starts on the first chopping edge (see the starting point of the measurement benches).

In dc, cmrr and psrr with the divider in Icarus, CLK reaches only the divider's input bridge, yet the square clock and its kit buffer still set about two thirds of a run's time points: the source's four corners in each CLK period restart the steps short, and the buffer switches within 1 ns. These benches now drive CLK with a sine through the bridge's threshold, which crosses it 1 ns after each edge of the square clock starts and has no corners, with one forced time point 0.1 ns after each falling crossing that turns CHOP (benches/wimshunt_clock_digital.spice). The chopping edges come 0.32 ns later than with the square clock and keep their 10 us period to 0.01 ns. A tt cmrr run with 40 mV held at reltol 1e-4 took 4,769 time points and 40 s, against 15,241 and 83 s with the square clock (convergence records of 2026-12-21, eight runs at a time), and at 1e-5 the two clocks read the same figures within 0.13 dB (convergence of the rejection figures). The dc bench read the same gain, 20.042 V/V, and offsets within 3 nV at vcm 0.75 V, and make ratios 20.051 and 20.029 V/V at N = 16 and 32. function, current and the main job keep the square clock through the kit buffer, and so do startup, whose CLK follows DVDD up, and the AC benches noise and stability, which take only its operating point.

A first try put that forced point into the repeating PWL source of the phase-change points. In the Icarus view ngspice then skipped the source's points at 6.25 and 56.25 us, and those two chopping edges came 4 ns late. A pulse source of half the chopping period, whose corners ngspice sets anew each period, places every point, and the Icarus view now runs without the phase-change points.

The check of e1afce2 (2026-12-21 at 14:24) took 13.2 minutes, on 8 cores with nothing else running. Its 115 runs took about 78 minutes of run time between them, from the time each run's deck was written to the end of its log:

| Bench | Runs | Run time | Longest run |
|---|---|---|---|
| cmrr | 48 | 26.5 min | 0.7 min (tt, vcm 0.1 V, sample 2) |
| function (transistors) | 4 | 24.2 min | 6.2 min (slow_cold) |
| psrr | 13 | 8.8 min | 0.9 min (tt, sample 3) |
| dc | 25 | 6.1 min | 0.4 min |
| startup | 6 | 4.5 min | 0.8 min |
| current (transistors) | 1 | 4.2 min | 4.2 min |
| stability | 6 | 3.2 min | 1.2 min |
| noise | 12 | 0.3 min | 0.04 min |

The function bench's four runs start first and end within the spec check's 11.5 minutes, so the benches with the divider's transistors now set the check's length. The check of f89460f at 13:44, with the unloaded cmrr rows at 3e-4 and the psrr at 1e-4, took 11.4 minutes. Its cmrr_mismatch_corners read 103.6 dB where 1e-5 reads 110.3 dB, which sent the rejection settings back to the convergence record, now with mismatch samples at each corner (see the convergence of the rejection figures). In both checks signoff noted that operating points of the dc and stability benches (and at 13:44 the psrr bench) converged only by ngspice's transient fallback, as it noted for the cmrr bench before. The fallback is the sign-off's own optran setting, and every such run met its row.

The check of ed10cd1 (2026-12-21 from 16:21) added the model, logic and flow benches and the divider's DIV register, and took 16.1 minutes (963 s): 14.1 for the spec check's 120 runs and 0.8 for the three planted faults. Its run times:

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| function (transistors) | 4 | 28.5 min | 7.4 min (slow_cold) |
| cmrr | 48 | 26.2 min | 0.7 min |
| model | 3 | 10.8 min | 3.6 min (sample 2) |
| psrr | 13 | 8.8 min | 0.9 min |
| current (transistors) | 1 | 6.3 min | 6.3 min |
| dc | 25 | 6.0 min | 0.4 min |
| startup | 6 | 3.9 min | 0.8 min |
| stability | 6 | 2.7 min | 0.9 min |
| flow | 1 | 1.3 min | 1.3 min |
| noise | 12 | 0.3 min | 0.04 min |
| logic | 1 | 0.2 min | 0.2 min |

The divider's 48 cells in place of 39 made the two benches with its transistors 20 to 50 % slower (function 7.1 to 7.4 minutes a run, current 6.3), and they still end within the spec check.

## Digital view of the divider

The divider's 39 cells hold some 450 PSP transistors against about 150 in the analog path, and their CLK edges set most time points of every transient (see the cost of the CI check). The benches that do not judge the logic itself now simulate the divider as its gate netlist in Icarus, inside ngspice through d_cosim:

- `make clkdiv` compiles the gate netlist that Yosys writes, the same synthesis that rtl/clkdiv_spice.py turns into the transistor view, with the kit's Verilog cell models and the scalar-port shell rtl/wimshunt_clkdiv_cosim.sv into build/clkdiv/wimshunt_clkdiv.vvp.
- spice/wimshunt_clkdiv_digital.spice defines the subcircuit wimshunt_clkdiv with the transistor view's ports. Its input bridges have a single threshold at DVDD/2, and its output bridge drives a kit sg13g2_buf_1 on DVDD whose output is CHOP, so the phase generator sees a real cell's edge.
- The top cell no longer includes the divider, and each bench includes one of the two views. The forced time points at the CLK edges and at the phase changes (benches/wimshunt_clock_points.spice) go with the transistor view only.
- The transient benches with the divider in Icarus (dc, cmrr, psrr) drive CLK with a sine through the bridge's threshold and force one time point after each CLK edge that turns CHOP (benches/wimshunt_clock_digital.spice, see the cost of the CI check). The other benches drive CLK with the square clock through a kit buffer (benches/wimshunt_clock.spice).

| Bench | View of the divider | Reason |
|---|---|---|
| function | transistors | the main function, with the logic as it is built |
| current | transistors | the logic's own supply current |
| dc, cmrr, psrr, noise, startup, stability | gate netlist in Icarus | |
| function_digital (make function) | gate netlist in Icarus | the main job in about a minute |

We ran dc, cmrr and psrr at tt once in each view on 2026-12-21, without mismatch, at reltol 3e-4 and the 20 ns print step. The transistor runs used copies of the decks, under build/, whose only change was the include of the transistor view and its forced CLK points. Every figure meets its row in both views.

| Figure | Transistors | Icarus | Row |
|---|---|---|---|
| dc gain, vcm 0.75 V | 20.042 V/V | 20.042 V/V | gain, met |
| dc offset, vcm 0.75 V | -1.04 uV | -1.06 uV | offset, met |
| cmrr, vcm 0.1 V | 122.97 dB | 121.63 dB | cmrr, met |
| cmrr, vcm 0.1 V, 40 mV held | 97.88 dB | 109.46 dB | cmrr_loaded, met |
| psrr | 137.75 dB | 141.78 dB | psrr, met |
| Time points of the cmrr run | 35,400 | 13,900 | |

The loaded CMRR differs by 11.6 dB at this tolerance. The design review read 109.8 dB in the transistor view at reltol 1e-5 (finding 23), and the Icarus view reads 109.95 dB there (convergence of the rejection figures), so the difference is the transistor view's tolerance and not the logic.

Design failures met on the way:

- The stability bench in the digital view printed "This VVP simulation has already run and can not be reused" at its second AC analysis, and signoff voided the run on the warning. A deck with two instances of the digital view fails the same way, so Icarus runs once in each ngspice process. The stability bench's four injections, voltage and current into the differential and the common-mode loop, now run in one AC analysis on four copies of the loop with their own fixtures, all driven by one divider held in reset. For that the top cell's divider moved out of the loop's own level, which now takes CHOP as a port. At three corners and two common modes the margins, crossovers and peaks match those of the transistor view with four analyses to the digits printed (`signoff sim`, 2026-12-21: 74.07 and 57.70 degrees worst). In the CI check of fe847bc signoff noted that an operating point of the stability bench converged only by ngspice's transient fallback, as it notes for the cmrr bench, and the margins were again those of the transistor view. The startup bench ran its two common modes as two transients in one deck. It now runs one, at the parameter vcm, so the locked row takes 0.1 V and the project's row startup_high_common_mode 1.4 V.
- Every bench released reset within a nanosecond of a rising CLK edge (design review, finding 21). We first moved the release to 1.25 us, midway between two rising edges, which put the first chopping edge at 7.25 us, off the forced time points at the phase changes. The measurement benches then released reset at 0.75 us, midway between the edges at 0.5 and 1.0 us, so the first chopping edge was again at 6.75 us in both views. They now release it at 0.25 us, midway between the edges at 0 and 0.5 us, and the first chopping edge comes at 6.25 us, where every window starts. The startup bench releases it at 20.25 us.
- With an XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for the whole run ("Reducing trtol to 1 for xspice 'A' devices"). `set xtrtol=7` gave a quarter fewer time points, but moved the loaded CMRR at tt and vcm 0.1 V by 2.4 dB against trtol 1 (102.5 and 105.0 dB, reltol 1e-4, runs of 2026-12-21 on a candidate core), so we kept trtol 1. A 50 ns step limit in place of the 20 ns print step saves 9 % of the time points, and the rejection benches take it (see the convergence of the rejection figures).
- Without the forced CLK points the cmrr deck ran through at tt and at slow_cold in the digital view (`signoff sim`, 2026-12-21, four runs each), with the fixture's CLK buffer still in the analog netlist. No run of the CI check of 2026-12-21 at 10:07 stopped.

## Convergence of the rejection figures

The 20 kHz line of a rejection run is a few uV on a 0.8 V output, and it moved by up to 15 dB with the solver's settings in the transistor view (design review, finding 23). `make convergence` runs at tt, without mismatch, the cmrr bench at vcm 0.1 and 1.4 V, with the shunt at zero and with 40 mV held across it, and the psrr bench, each at reltol 3e-4, 1e-4, 3e-5 and 1e-5 and each with the tone at zero for the bench's floor. The table is its run of 2026-12-21 from 14:03 (the same figures as a run at 13:28), on the benches as they are now: windows from the first chopping edge and the sine clock of the Icarus view (see the cost of the CI check). The figures are in dB, and a floor is the line without a tone expressed against the 0.1 V tone.

| Figure | 3e-4 | 1e-4 | 3e-5 | 1e-5 | Floor, 3e-4 to 1e-5 |
|---|---|---|---|---|---|
| cmrr, vcm 0.1 V | 121.69 | 122.02 | 122.19 | 122.26 | 167.1 to 203.4 |
| cmrr, vcm 1.4 V | 126.35 | 125.32 | 125.42 | 125.41 | 156.8 to 193.8 |
| cmrr, vcm 0.1 V, 40 mV held | 111.51 | 110.88 | 110.82 | 110.25 | 148.4 to 196.1 |
| cmrr, vcm 1.4 V, 40 mV held | 101.38 | 101.36 | 101.08 | operating point failed | 150.0 to 165.0 |
| psrr | 137.25 | 138.41 | 138.43 | 138.46 | 167.1 to 202.6 |
| Time points of the loaded cmrr run at vcm 0.1 V | 3,710 | 4,769 | 6,326 | 8,399 | |

The same target then runs two mismatch samples and the nominal circuit at each of the three corners, the cmrr at vcm 1.4 V with and without 40 mV held, at the same four settings (same run, until 14:17). The CI check of f89460f, with the unloaded cmrr at 3e-4, had read cmrr_mismatch_corners at 103.6 dB where 1e-5 reads 110.3 dB. The table gives the largest difference from the tightest setting that ran (1e-5, or 3e-5 where 1e-5 found no operating point) over the cases of each figure, with the tt cases of the table above.

| Figure | Cases | 3e-4 | 1e-4 | 3e-5 |
|---|---|---|---|---|
| cmrr without current in the shunt | 10 | 6.68 dB | 0.99 dB | 0.37 dB |
| cmrr, 40 mV held | 10 | 1.36 dB | 0.66 dB | 0.57 dB |
| psrr | 9 | 11.36 dB | 1.63 dB | 1.41 dB |

The worst cases were the second mismatch sample at slow_cold: the unloaded cmrr read 103.61, 111.28, 110.13 and 110.29 dB at 3e-4, 1e-4, 3e-5 and 1e-5, and the psrr 109.11, 120.28, 119.07 and 120.47 dB. The psrr's second sample at fast_hot read 135.11, 132.98, 131.79 and 131.35 dB. The rows take these settings:

- Every cmrr row at 1e-4, the default of the bench, the loosest setting within 1 dB of the tightest in every case.
- The psrr rows at 3e-5, the default of their bench. No setting that runs everywhere keeps every psrr case within 1 dB: at 3e-5 all lie within 0.44 dB but the slow_cold sample above, 1.41 dB off, where 1e-4 lies 0.19 dB off, and at 1e-4 two samples lie 1.17 and 1.63 dB off. At 1e-5 the nominal circuit at fast_hot finds no operating point. We take 3e-5, whose cases lie closest, and read the psrr figures, 115 to 147 dB on lines of 0.3 to 3 uV, as known to 1.5 dB, 35 dB and more above their row.

Every floor of the tt record lies at least 30 dB below its figure.

The psrr with 40 mV held across the shunt (design review, finding 34) joined the record later. `make convergence` runs it at tt at vcm 0.1 and 1.4 V, then with two mismatch samples and the nominal circuit at each corner at vcm 1.4 V, where its figure is lowest, at the same four settings (runs of 2026-12-21 from 20:36 to 20:47). The figures are in dB.

| Case | 3e-4 | 1e-4 | 3e-5 | 1e-5 |
|---|---|---|---|---|
| tt, vcm 0.1 V | 98.77 | 100.30 | 99.88 | 99.81 |
| tt, vcm 1.4 V | 94.87 | 95.67 | 95.43 | operating point failed |
| tt, vcm 1.4 V, samples 1 and 2 | 95.07, 94.87 | 96.07, 95.34 | 95.93, 95.19 | 95.21, 95.27 |
| slow_cold, vcm 1.4 V | 94.26 | 94.48 | 95.93 | 95.07 |
| slow_cold, vcm 1.4 V, samples 1 and 2 | 94.35, 93.13 | 94.93, 94.82 | 96.61, 95.87 | 95.52, 95.16 |
| fast_hot, vcm 1.4 V | 92.29 | 92.01 | 92.14 | 92.17 |
| fast_hot, vcm 1.4 V, samples 1 and 2 | 92.65, 92.59 | 92.36, 92.24 | 92.36, 92.24 | 92.38, 92.23 |

At 3e-5, the psrr bench's setting, every case lies within 1.09 dB of the tightest that ran (slow_cold, sample 1), and at 1e-4 within 0.86 dB. The loaded psrr rows keep the bench's 3e-5 with the unloaded ones, and we read their figures, 92 to 100 dB, as known to about 1 dB, 12 dB and more above their row.

Two earlier records led here. The first (07:50, windows from 4 us, square clock, 20 ns print step) set the loaded rows to 1e-4 and the psrr to 3e-5: its psrr at 3e-4 and 1e-4 lay 3.4 and 2.7 dB from 1e-5. The second (13:14, windows from the first chopping edge, square clock) read 122.25, 125.31 and 110.26 dB for the three cmrr figures at 1e-5 and 138.33 dB for the psrr, within 0.13 dB of the table above, but its psrr at 1e-4 still lay 2.8 dB from 1e-5. The square clock's corners restart the integration with a short first-order step four times in each CLK period, and without them the psrr at tt settles at a looser tolerance. Its loaded runs took 15,241 time points at 1e-4.

The rejection benches print every 50 ns, which ngspice also takes as its largest step. On the landed core of the first record the loaded cmrr at 1e-4 read 101.67 and 110.21 dB at vcm 1.4 and 0.1 V with 50 ns (101.66 and 110.24 dB with 20 ns), and the psrr at 3e-5 138.96 dB (139.06 dB), in `signoff sim` runs of 2026-12-21.

## Settling after the chopping edges

A converter on CLK samples the output at every rising CLK edge, and the chopping edges fall midway between two of them. The project's row function_sample_error holds each sample of a half chopping period to 1 % of the mean of that half period's last four samples, at every corner. The function bench feeds 1 A and then 4 A through the shunt, each with the converter's 1 A peak-to-peak triangle, whose valleys fall on the rising CLK edges and whose peaks fall on the chopping edges. In the CI check of 2026-12-21 (10:07) the bench read the following, in % of the settled mean, for the first three samples after the chopping edge of each half period that the row judges.

| Corner | 1 A, first, second, third | 4 A, first, second, third | Row |
|---|---|---|---|
| tt | -7.89, +1.03, +0.20 | -1.22, +2.59, +0.29 | 7.89 % |
| slow_cold | -16.62, +3.63, +1.06 | -10.00, +5.54, +0.93 | 16.62 % |
| fast_hot | -3.46, -0.32, -0.06 | +2.35, +1.15, +0.23 | 3.46 % |

The bench's ripple was first no triangle. Its source, `pulse(-0.5 0.5 0 250n 250n 0 500n)`, has a pulse width of zero, which ngspice reads as its default, the whole run, so the current rose for 250 ns, stayed flat for 250 ns and fell by 1 A in one step at each rising CLK edge, the sampling instant. The simulator stepped over that edge without stopping on it, so the samples also depended on the step length. With that source the row read 2.91 % at tt, 9.66 % at slow_cold and 3.83 % at fast_hot (`signoff run`, 2026-12-21, 09:01). The pulse width is now 1 ps. The triangle puts its peak, where the loop's error at 2 MHz is largest, on the chopping edge, and the first sample then reads two to three times the error it read with the ramp and step.

The cause, found with a deck of one leg alone (far end stepped, J held by a source) and a stand-in of the divider (CHOP from a source through a kit buffer, exploration only): at each swap CH_FB moves the far end of each Rf line by the whole output, and the line must take a new charge profile. Of that charge, C_Rf/6 times the step (163 fC at 4 A) flows through J, beginning 10 to 20 ns after the edge and settling with about 50 ns. The bridge returns the same charge in one 0.1 ns spike, which lands on about 1.1 pF at J, mostly the OTA pair's gates, and makes J jump by 107 mV. The line's own charge then arrives over the next 100 ns, and the loop overshoots. The cap corner moves the bridge (cap_cmim) by 10 % against the line's rhigh capacitance, which has no corner, so slow_cold and fast_hot leave opposite residues at the first sample.

We made three attempts, none of which is in the landed core:

1. A tapped capacitor in place of each bridge, from the line's fourth node to its far end, 0.24 pF (C_Rf/6 / (1 - 0.4)^2 and 6 % for the output's own step), built as an rhigh strip over an NWell joined to the far end so that it follows the line's capacitance over the corners. The charge then reaches J with the line's own delay. The function bench read 0.91 % at tt (1.09 % at AVDD 3.6 V), 1.53 % at slow_cold and 1.57 % at fast_hot, every miss at the first sample of a 1 A half period. At 4 A every sample stayed within 0.72 %. Stability held (71.6 deg and 57.5 deg worst), noise 65.5 nV/rtHz, the core's ratio 0.190 %, and the core configuration passed. It was not taken, for two reasons. The loaded CMRR at slow_cold and vcm 1.4 V fell from 95.07 to 90.49 dB (91.67 dB worst of two mismatch samples), 0.5 dB from its row. And the NWell under each strip, about 3,200 um2 on the far end, adds a junction capacitance of a few hundred fF that the C-only extraction leaves out; 300 fF added in the stand-in raised the 4 A first sample by 1.1 to 1.3 %.
2. A tap of cap_cmim at the same node. Tuned to 0.22 % at tt in the stand-in, it read -2.5 to -3.9 % at slow_cold and +1.8 to +2.8 % at fast_hot, because of the cap corner.
3. CH_FB moved to the J end of each Rf, so that the lines never swing. In the stand-in it read -0.8 to -1.9 %, and each Rf would stay on one output, so that its mismatch would no longer be averaged by the chopping.

What limits the tapped capacitor at 1 A is not the lines. The residual (2 to 4 mV on 0.2 V at the first sample) appears with the converter's ripple alone, almost vanishes with DC alone, and stays with an ideal compensated line and with no line swap at all. It comes from the 2 MHz ripple in the loop: the ripple peaks at the chopping edge, where the loop's error at J is several mV, and each swap of the legs must invert that error on J's capacitance, 0.9 pF of it the pair's gates, through Rin and Rf in parallel. Until it has, the first stage integrates an error of the wrong sign onto Cc. Runs in the Icarus view that moved the ripple's phase against the chopping edge showed the output step following J1 - J2 at the edge, about -7 mV for each mV, and not the second stage's input. A smaller pair lowers the step per mV but filters the ripple at J less, and a switch that shares the gates' charge during the dead time injected more than it saved.

The attempts above were measured with the ramp-and-step ripple. With the triangle, the tapped capacitor read 8.4 % at tt in the Icarus view. The step that J's inversion leaves at the output scales with gm1/Cc, and a Miller capacitor of 2.0 pF in place of 1.4 pF took the tapped core to 6.05 %, at the cost of a crossover near 0.25 MHz. Neither is in the landed circuit. The row stays in signoff/pending with the landed figure, 16.62 % at slow_cold.

## Crossed corners

`make crossings` runs each block's shortest bench once, outside CI, at four crossings of the specification's ranges that the locked corners do not cover: ss at -40 C with AVDD 3.6 V and DVDD 1.08 V (cross_slow_cold_high), ff at 125 C with AVDD 3.0 V and DVDD 1.08 V (cross_fast_hot_low), ss transistors with res and cap at bcs at -40 C and 3.0 V (cross_slow_fast_passives), and ff transistors with res and cap at wcs at 125 C and 3.6 V (cross_fast_slow_passives). The benches are the stability bench (OTA, CMFB and bias), the phase generator's own deck, the core's ratio deck on its extraction, and the function bench for the whole circuit with the divider. It ran twice on 2026-12-20, the second time with the replica strings in the core and the shorter function bench. The figures below come from the second run. The phase generator's deck does not contain the core, and its figures were the same in both runs.

| Crossing | pm_dm_deg (vcm 0.1, 1.5 V) | pm_cm_deg (vcm 0.1, 1.5 V) | Dead time CH_IN / CH_FB (ns) | Largest skew (ps) | Phase with DVDD at 0 V | Core ratio error (%) vcm 0, 1.5 V |
|---|---|---|---|---|---|---|
| cross_slow_cold_high | 74.0, 74.2 | 71.0, 71.5 | 2.68 / 2.67 | 8 | phase 1 | 0.017, 0.016 |
| cross_fast_hot_low | 78.6, 79.0 | 58.1, 59.4 | 4.15 / 4.12 | 32 | phase 1 | 0.184, 0.150 |
| cross_slow_fast_passives | 71.9, 72.2 | 62.6, 63.5 | 3.17 / 3.19 | 12 | phase 1 | 0.036, 0.079 |
| cross_fast_slow_passives | 79.0, 79.3 | 64.2, 64.9 | 3.54 / 3.50 | 27 | phase 1 | 0.238, 0.130 |

| Crossing | gain_vv | sampled_gain_vv | duty_error | skew_ns | dead_min_ns, dead_max_ns |
|---|---|---|---|---|---|
| cross_slow_cold_high | 19.987 | 19.992 | 2.8e-4 | 0.045 | 2.68, 2.74 |
| cross_fast_hot_low | 20.064 | 20.143 | 4.4e-4 | 0.060 | 4.17, 4.23 |
| cross_slow_fast_passives | 20.096 | 20.202 | 3.2e-4 | 0.056 | 3.15, 3.22 |
| cross_fast_slow_passives | 19.972 | 20.005 | 3.7e-4 | 0.060 | 3.53, 3.58 |

In the second run the function bench missed one row at one crossing: with ss transistors and res and cap at bcs, the gain sampled at the rising CLK edges read 20.202 V/V against 20.2 (20.214 in the first run, with the single replica copy), while the continuous gain read 20.096. Low rhigh resistance with a low-corner bridge capacitor and slow switches raise the continuous gain by 0.5 %, and the dip and overshoot after each chopping edge add another 0.5 % at the converter's instant. The core's ratio error reaches 0.238 % against its 0.25 % row with ff transistors and wcs resistors, where CH_FB's on-resistance is highest against Rf, and the dead time 4.15 ns at ff, 125 C and AVDD 3.0 V, with the duty-cycle error at 4.4e-4 of its 5e-4 row there.

`make crossings` ran a third time on 2026-12-21, with reset released midway between CLK edges and the converter's ripple a true triangle (see settling after the chopping edges). Stability, the phase generator's deck and the core's ratio gave the figures of the first table within 0.1 degree, 0.01 ns and 0.001 %. The function bench gave the following, with the worst sample error after a chopping edge, which the project's row judges at the locked corners only. Every other figure holds its row, and the sampled gain at ss with bcs passives now reads 20.197 V/V, 0.003 inside the limit.

| Crossing | gain_vv | sampled_gain_vv | sample_error_pct | duty_error | skew_ns | dead_min_ns, dead_max_ns |
|---|---|---|---|---|---|---|
| cross_slow_cold_high | 19.990 | 19.986 | 16.5 | 2.8e-4 | 0.046 | 2.68, 2.74 |
| cross_fast_hot_low | 20.067 | 20.136 | 3.58 | 4.4e-4 | 0.060 | 4.17, 4.23 |
| cross_slow_fast_passives | 20.103 | 20.197 | 4.60 | 3.3e-4 | 0.057 | 3.16, 3.22 |
| cross_fast_slow_passives | 19.976 | 20.000 | 9.18 | 3.7e-4 | 0.058 | 3.53, 3.58 |

## OTA, CMFB and bias

- The OTA first came up dead with both outputs at 0 V, because nothing in the bias tree drove vbn. An internal NMOS diode fed by a PMOS mirror now makes vbn, and the IBIAS pin feeds only the input diode.
- The common-mode loop had 42 degrees of margin at 2 MHz, because the CMFB error pair ran at gm/ID 15. The pair now runs at gm/ID 5 (1 um / 4 um, 3 uA tail) into a 1:2 load mirror, which gives 58 to 72 degrees.
- The folding sinks ran at 10.4 uA and the outputs railed after a change of the sink length alone. Every NMOS mirror now has one length (10 um) and scales by width.
- The first sizing gave 2.16 mV of OTA offset at 3 sigma. The pair grew to 200 um / 2 um and the sinks to 87.5 um / 10 um, which gives 1.68 mV, and Cc went to 1.4 pF to restore the crossover.
- The pair had 0.07 V of saturation margin at fast_hot with its gates at 0 V. A narrower vcn diode lowers the folding nodes by 30 mV, and the pair and sinks now both keep about 0.09 V.

## Planted faults

The fault that drives CH_FB from the other phase could not be judged in the first CI checks, because the cmrr row was not measured at slow_cold without the fault either, and signoff then refuses to count it. With the patch applied to a copy of the tree, `signoff sim` of the cmrr bench at tt (2026-12-20) read 0 dB at vcm 0.1 V and 1.4 V: the loop latched, the step gain was near 0 and the output check printed the failing figure. The fault is now judged by the project's row cmrr_typical (see the cost of the CI check). With the divider in Icarus that run takes about 2 minutes (1.9 minutes in the CI check of 2026-12-21 at 10:07), and the loop still latches under the fault.

The fault that moves a figure of the model draws CH_IN's NMOS with its finger width (9.53 um) as the PCell's total width, a slip between the two meanings of w, so that the drawn switch is three times narrower than the schematic's (tests/faults/core_input_finger_width.patch, rebuilt by `make layout`). The replica strings keep their one-finger devices, so they make up for only a third of CH_IN's on-resistance slope. The core's own configuration would refuse it by LVS. In the whole circuit it is judged by the project's row cmrr_loaded_typical, one run of the loaded cmrr bench at tt and vcm 1.4 V. Applied to a copy of the tree on 2026-12-21, `signoff sim` of that run read 78.75 dB and a gain of 19.973 (101.36 dB and 20.046 without it). The model bench on the same copy (tt, 16:02) fitted CH_IN's on-resistance at 153.2 and 276.6 Ohm at vcm 0.1 and 1.4 V, against 50.0 and 95.5 Ohm without the fault, and its loaded CMRR at vcm 1.4 V read 78.74 dB against the transistors' 78.75 dB. Its unloaded figures still agreed within 0.06 dB, so model_agreement does not catch the fault, and is not meant to. A design review then found that no judged figure of the model moved under the fault (finding 25). The project's row model_cmrr_loaded_typical now holds the model bench's loaded figure at vcm 1.4 V with 40 mV held (cmrr_loaded_model_db_1p4) to 90 dB, at tt on the nominal circuit, so that the fault reruns one fit. A second [[fault]] entry with the same patch names it, beside the transistors' row that judges it as before. On a copy of the tree with the patch applied and the layout rebuilt, `signoff sim signoff/wimshunt.toml model --corner tt --samples 0` (2026-12-21 from 20:40) fitted CH_IN at 153.2 and 276.6 Ohm and read 78.74 dB for the model's loaded figure (78.75 dB for the transistors), where the same run on the clean tree (from 20:35) read 100.84 dB (101.36 dB for the transistors).

With two fault entries on the same patch, the sign-off builds both copies' layouts at once, and in one CI check (clean clone of 401e95c, 2026-12-21 from 21:53) one build stopped in the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'". The library writes each preprocessed PCell module under a fixed name in the temporary folder and removes it after loading, so two KLayout runs at once remove each other's files. The layout script now gives its KLayout run a temporary folder of its own. Two builds side by side then both finished, with the same shapes (5,270 polygons, compared with gdstk) as a build before the change.

The logic fault clocks the CHOP flop on the rising CLK edge, as if its retiming had been left out (tests/faults/clkdiv_chop_rising_edge.patch). The divider's bench then counts every chopping edge off the falling CLK edge: 28,222 failures in a copy of the tree on 2026-12-21.

## Real-number model

The model (model/wimshunt_model.sv, built by `make model` in Verilator) holds the divider's RTL and drives it with the converter's clock. Each leg of the DEM network is solved at every time step by backward Euler on its nodal equations: the input node behind CH_IN, J, the node behind the replica string, the nine inner nodes of the Rf line and its far end, with every unit resistor, each switch's on-resistance against its own source voltage (CH_IN) or the common mode (the others), the line's capacitance, J's capacitance and the bridge. The OTA is an integrator with its unity-gain frequency and open-loop gain, driven by J1 - J2 less its input error in each phase. CH2 turns its sign over, so the loop keeps its polarity, and in CH2's dead time the second stage holds. Each chopper opens and closes at its own measured delay from the chopping edge, and at each edge a charge, one for rising and one for falling CHOP, goes onto J as CH_IN opens. The output common mode is a fitted function of the input common mode and AVDD.

Every fitted quantity is a polynomial in the common mode about the fit's centre (quadratic), in the shunt voltage (its coefficients linear in it) and in AVDD (linear). The model bench (`python -m wimshunt.model bench`, a command bench of the sign-off) fits one parameter set at each of the cmrr rows' common modes, 0.1 and 1.4 V, from decks of the complete top cell with the sign-off's header and netlist, so with the corner and mismatch sample of the run:

- benches/model_edges.spice holds the common mode (the centre and 0.1 V either side), the shunt voltage (0 and 40 mV) and AVDD static and runs through four chopping edges. Its settled half periods give every resistance from the drops along each leg, scaled by INP's current through the bench's sense source, and the settled outputs in each phase. The phase lines give each chopper's delays, and the tails after the edges with 40 mV held give the loop's time constant, to which the model's unity-gain frequency is matched.
- The OTA's input error in each phase and the two charges are then found so that the model's settled outputs and its integral of the output over each half period, less the settled value, equal the transistors' at every fit point. Both enter linearly. Each is corrected three times from the model's error and its sensitivity at the centre, and the residue printed by the bench is below 1e-6 uV.
- benches/model_tone.spice stops the clock in one phase and applies the 20 kHz tone. With the clock stopped the output's line holds a part in quadrature with the tone that no settled figure shows, and half of it is the same in both phases, so chopping does not remove it. The model's input error carries a term in the rate of change of the common mode (and of AVDD, for the sweeps) in each phase, fitted to it.

The bench then runs the cmrr bench's timeline in the model, reads it with the cmrr bench's own measurement, runs the transistors' cmrr deck on the same sample, and prints the difference as cmrr_delta_db. At vcm 1.4 V it also prints both figures with 40 mV held. The model's is judged on the nominal circuit at tt by the row model_cmrr_loaded_typical (see the planted faults), and the transistors' is printed.

Two slips of the model's first build are worth keeping. A parameter name built from a conditional between string literals of unequal length ("in" or "ota") came out space-padded in Verilator, and the run stopped on a missing value; the names now come from arrays of strings. The first fit's offsets and charges took their sensitivity at the centre alone and left up to 2.4 uV of error in the settled outputs at vcm 1.4 V; three corrections over every fit point now leave under 1e-6 uV.

The first fit had neither the rate terms nor the repeated corrections. In a `signoff sim` run of the model bench at tt with its three samples (2026-12-21, 15:51) it agreed with the transistors within 0.03 dB on the nominal circuit and within 0.5 and 1.5 dB on samples 1 and 2, but read 126.5 dB for sample 3 at vcm 1.4 V where the transistors read 120.6 dB. A quasi-static estimate from the transistors alone, the slope of the mean output over two chopping periods against the static common mode, gave 126.8 dB for that case, so the model had reproduced what the static decks could show. The transistors' figure was no solver artefact: 120.6, 121.5 and 121.4 dB at reltol 1e-4, 3e-5 and 1e-5. The difference between the transistors' and the model's 20 kHz phasors lay in quadrature with the tone in every case (-0.58 to +1.84 uV), and the mean of the two phases' phasors with the clock stopped gave the same quadrature part (-1.50 to +1.56 uV over the six cases). With the rate terms and the corrected fit, the same run (2026-12-21, from 15:55) read the figures below.

| Case | vcm 0.1 V, model / transistors (dB) | vcm 1.4 V, model / transistors (dB) | vcm 1.4 V, 40 mV held, model / transistors (dB) | cmrr_delta_db |
|---|---|---|---|---|
| nominal | 122.00 / 122.02 | 125.39 / 125.32 | 100.81 / 101.36 | 0.07 |
| sample 1 | 117.74 / 117.75 | 112.02 / 111.91 | 104.23 / 103.81 | 0.11 |
| sample 2 | 127.33 / 127.05 | 113.84 / 113.32 | 103.14 / 102.45 | 0.52 |
| sample 3 | 125.93 / 125.89 | 120.73 / 120.57 | 100.85 / 100.38 | 0.16 |

The model's gain matched the transistors' to 1e-4 V/V in every case. One run of the bench took 3.5 minutes for each sample, with two of its 19 ngspice runs of the top cell at a time and the four runs side by side on the 8 cores.

## Noise density record

The noise bench's density from 1 kHz to 10 MHz could not come from a second .noise in the noise bench's own run: the divider's Icarus view runs once in an ngspice process, and the second analysis stopped with "This VVP simulation has already run and can not be reused". The record has its own deck (benches/noise_density.spice), which shares the held-reset fixture with the noise bench.

## Rejection sweeps of the model

`make sweeps` fits the model at each corner without mismatch and at the typical corner's three samples, at vcm 0.1 V with AVDD (edges at AVDD 0.1 V either side, and the stopped-clock tone on AVDD) and at vcm 1.4 V, and then runs it for the CMRR at both common modes and the PSRR at 0.1 V, at every N from 16 to 32 and at 20, 63.2, 200, 632, 2000, 6320 and 20000 Hz. Each run's window holds whole chopping periods and one to a few whole tone periods, with the tone's frequency moved by at most 0.2 % to fit (at 20 kHz and N = 18 the window is 450 us). Each point gives three figures: the spectral line of the continuous output, as the transistor rows read it, and the line after each of the two decimation filters of the datasheet, computed from the converter's samples at the rising CLK edges and referred to the gain of the same filter at the tone's frequency. Its run of 2026-12-21 from 16:08 took 12 minutes on the 8 cores. doc/model_sweeps.md, doc/model_cmrr.png and doc/model_psrr.png come from it.

- Without mismatch the model reads what the transistor rows read at N = 20 and 20 kHz within 0.7 dB: CMRR 121.99 and 125.38 dB at tt (the CI check of 2026-12-21 at 14:24 read 122.0 and 125.3 dB), 121.37 dB at slow_cold and vcm 0.1 V (121.4 dB), PSRR 138.46, 131.97 and 147.48 dB at tt, slow_cold and fast_hot (138.4, 132.6 and 147.3 dB).
- The spectral line gains about 4 dB from N = 16 to 32, because the charge injected at each edge varies with the common mode and the edges come less often. It hardly moves with frequency: the worst case over the runs lies between 110.3 dB (N = 16) and 115.3 dB (N = 32), within 1 dB of it from 20 Hz to 20 kHz.
- After the mean of each chopping period (sinc1) the residue at f_chop - f folds onto f, and the worst CMRR at 20 kHz falls to 92.8 dB at N = 16 and 85.0 dB at N = 32, as the design review's finding 4 foresaw. After the third-order sinc it is 100.8 dB at N = 32 and 108.1 to 109.2 dB from N = 16 to 24. At 20 Hz both filters read between 3.5 dB above and 6.6 dB below the spectral line over the runs (1.8 dB below at tt without mismatch), because the converter's samples see each edge's injected charge otherwise than the continuous mean does.
- The PSRR's spectral line at 20 kHz is 116.0 to 116.3 dB worst at every N, set by its part in quadrature with the tone, which the stopped-clock decks show; at 20 Hz it is 126.3 dB worst. After sinc1 it is 91.1 to 98.6 dB at 20 kHz, after sinc3 106.6 to 114.5 dB.

## Model on held-aside cases

The model bench's row compares the 20 kHz line at N = 20, the one case on which every fit deck runs, so its agreement could come from the fit itself. `make model-holdout` compares the model with the transistors on two cases that no fit run uses: N = 30 with the 20 kHz tone, and N = 20 with a 10 kHz tone. Its command, `python -m wimshunt.model holdout`, fits the model at vcm 1.4 V by the fit code of the bench and the sweeps (fit_centre without the supply, on the edge and stopped-clock decks at N = 20 and 20 kHz), then runs the cmrr bench's timeline at each case in the model and the cmrr deck on the transistors of the same sample. It prints both figures, their difference (model less transistors) and holdout_delta_db, the largest difference in magnitude. No parameter of the fit or of the model is set from these cases, and no fit run uses them. The record is rerun whenever the model or its fit changes.

The cmrr deck takes the case as the deck parameters frequency and divcode, and wimshunt.measure reads them from SIGNOFF_FREQUENCY and SIGNOFF_DIVCODE, which signoff sets for `--at frequency` and `--at divcode` (a probe command printed them as 10000.0 and 7.0). Either one unset takes the deck's default, and one that is not a plain number fails the run, so `--at` must give the frequency as 10e3 and not 10k. The rejection window starts on the first chopping edge and is the shortest that holds whole tone periods and whole chopping periods, of at most eight tone periods:

| Case | First chopping edge | Window | Gain step | End of run |
|---|---|---|---|---|
| N = 20, 20 kHz (defaults) | 6.25 us | 50 us, 1 tone and 5 chopping periods | 56.25 us | 70.25 us |
| N = 30, 20 kHz | 8.75 us | 150 us, 3 tone and 10 chopping periods | 158.75 us | 177.75 us |
| N = 20, 10 kHz | 6.25 us | 100 us, 1 tone and 10 chopping periods | 106.25 us | 120.25 us |

At the defaults the deck keeps the signed-off timeline. `signoff sim signoff/wimshunt.toml cmrr --corner tt --samples 0 --at vcm=0.1` read 122.023 dB, and 110.876 dB in the run with 40 mV held that the same command makes for the loaded rows, both before the change (2026-12-21, 20:34) and after it (20:36), with 4667 time points in each run and the gain at 20.0418 and 20.0421 V/V. The case, the timeline and the held shunt voltage later moved into benches/wimshunt_rejection.spice, which the cmrr and psrr decks both include, so that the psrr deck follows the same case. At tt and vcm 0.1 V the cmrr read the same 122.023 dB after the move and the psrr the same 138.431 dB, and 99.879 dB with 40 mV held (`signoff sim`, 2026-12-21 at 21:50).

`make model-holdout` ran on 2026-12-21 from 20:39:55 to 20:45:01 (5.1 minutes), at tt, vcm 1.4 V and reltol 1e-4, on the nominal circuit and the three mismatch samples, one at a time with three ngspice runs each. The figures are in dB.

| Case | Sample | Transistors | Model | Difference |
|---|---|---|---|---|
| N = 30, 20 kHz | nominal | 128.89 | 128.82 | -0.07 |
| N = 30, 20 kHz | 1 | 115.11 | 114.91 | -0.20 |
| N = 30, 20 kHz | 2 | 116.18 | 115.70 | -0.48 |
| N = 30, 20 kHz | 3 | 122.08 | 121.88 | -0.20 |
| N = 20, 10 kHz | nominal | 125.25 | 125.38 | +0.13 |
| N = 20, 10 kHz | 1 | 112.29 | 112.32 | +0.03 |
| N = 20, 10 kHz | 2 | 113.20 | 113.88 | +0.68 |
| N = 20, 10 kHz | 3 | 124.39 | 124.34 | -0.05 |

The worst difference is 0.68 dB, sample 2 at N = 20 and 10 kHz, within the 3 dB that model_agreement allows at N = 20 and 20 kHz. It is of the size of the bench's own differences at vcm 1.4 V on the same samples (0.07 to 0.52 dB, see the real-number model). The model reads low in every sample at N = 30. The gains agree within 0.0002 V/V. The figures are those of the design review within 0.01 dB: the transistors give the same figures to the digits printed except sample 3 at 10 kHz (124.39 here, 124.38 dB in the review), and the model reads 0.01 dB higher in four cases (121.88, 112.32, 113.88 and 124.34 here against 121.87, 112.31, 113.87 and 124.33 dB).

A design failure met on the way: the first test of the transistor helper at N = 20 and 10 kHz stopped with "window outside the run". The stop time as Python sums it, 120.25 us, lies a part in 1e16 above the 1.2025000000e-04 that wrdata prints for the run's last point, so the last gain window ended past the run. measure now takes a window end within a part in 1e10 beyond the last point as that point. The sum is exact at the defaults, so no signed-off figure moved.

A second failure came in the first CI check of this change (clean clone of 10cfda8, 2026-12-21 from 20:51). The model bench's run of the cmrr deck on tt sample 2 stopped at once with "ERROR: failed to parse .func in: .func", and model_agreement had no value for that sample. We first took the deck's .func for the cause and spelt it out as eight parameters, and a later check (8d081aa, 22:08) failed the same way on the nominal run with no .func in the deck. The cause is the model's own deck writer. It removes the deck's .param assignments that the model sets, and the lines `.param frequency=20e3 divcode=2` and `.param vshunt=0` were left as `.param` with nothing after it. ngspice reads past such a line into memory that it has not filled and now and then takes it for a function. A copy of the run's deck, cut to its parse, failed 7 times in 400 runs, 8 at a time, with the eight parameters, and 12 times in 400 with the .func and the two empty lines, and never in 400 runs with the .func and the empty lines left out. The deck writer now drops a .param line that it has emptied, and the deck has its .func again. Before the window's parameters came in, the cmrr deck left one such line, and the model bench's earlier checks ran through.

## Layout of the matching core

The core is drawn by layout/wimshunt_core.py (`make layout`). The script runs the kit's PCells (nmosHV, pmosHV, rhigh, cmim) in KLayout, one device at a time, and places and wires them with gdstk. The 24 units and two dummies stand in one row at a 4 um pitch in the order D ABBAabBAABBA ABBAABbaABBA D, where A and B are the Rf units of legs a and b, a and b their Rin units and D a dummy with both heads on VSS. Each group is mirror-symmetric about the middle of the row, so each has its centroid there. Leg a's Rf line runs from left to right and leg b's from right to left, so the two replicas and the two bridges lie mirrored below the array. Each replica is a string of seven one-finger NMOS at a 2 um pitch. Each drain meets the next source in a short Metal1 link below the string, and the seven gates share one Metal1 bar above it, which reaches the AVDD track by a single stub. CH_IN sits above the array and CH_FB below it, each mirror-symmetric about the array's axis. Nets run on Metal2 tracks in channels above and below each row of devices, reached by Metal1 stubs from the resistor heads and Metal3 stubs from the transistors. AVDD and VSS run on Metal4 rails on both sides and join the tap strips and the supply tracks. `make picture` renders doc/wimshunt_core_layout.png.

Design failures met while drawing it:

- The replica NMOS stood in the schematic with their pins in the wrong order (drain j1, gate ra, source AVDD), so each Rf line ended on a gate and J was tied to AVDD through the replica. The first LVS of the drawn core found it: AVDD lacked two sources and ra and rb each had a gate. The schematic now reads j1 avdd ra vss, as its comment says (gated from AVDD, Rf line on the source).
- LVS refuses ideal elements, so the schematic's estimated wire loads had to leave the core before it could run. Every bench of the models configuration now simulates the core's C-only extraction instead.
- The first DRC run gave 3968 markers of cont_drw_Offgrid: the contacts of the tap strips were spaced by dividing the strip's length, off the 5 nm grid. The script now rounds every shape that it draws to 5 nm.
- The first ratio deck drove both legs from the same voltages, so a leg joined to the wrong input or output would have read a correct ratio. Leg b's voltages now lie 10 mV above leg a's, and a wrong join reads far from 20.
- signoff refused the ratio deck with "never uses {vcm}" while a `.param vj = {(20 * vcm + vdd / 2) / 21}` line used it. Its search takes the text after an equals sign up to the first space, so it saw only the opening brace. The line is written without spaces.
- The first drawing put the tracks of each channel in an order that gave the two legs different neighbours: j1 had 18.9 fF and j2 16.5 fF, and ina and inb 27.9 and 31.2 fF. The dc bench on that extraction (tt, vcm 0.75 V, no mismatch, 2026-12-20) read a gain of 20.076 and 4.99 uV of offset, where the schematic with its equal wire loads read 20.023 and at most 0.003 uV. The tracks now lie in mirrored order about the legs' nets, with the supplies beside ina and inb.

- The dc bench on the final extraction (`signoff sim signoff/wimshunt.toml dc --corner tt --samples 0 --at vcm=0.75`, 2026-12-20) stopped with "timestep too small" at 0.38 us, during the supply ramp, with trouble at node inp, as the whole circuit has done elsewhere (see Standard cells in long transients). Magic extracts the poly body of each rhigh unit as a net of its own, with about 51 fF to VSS and 1.4 fF to each neighbour, which signoff ties to ground through 1e15 Ohm. The deck copied out of that run, with its init file, stops at the same point. With the 26 floating body nets and their capacitors taken out of the copy it ran to its end, and the bench's measurement read a gain of 20.044 and -1.43 uV of offset. That copy is a diagnosis and no sign-off figure. The runs on the extraction went through once the benches started from the operating point at full supply (see the starting point of the measurement benches).

The core's own configuration, signoff/wimshunt_core.toml, signs it off alone. Its row holds the worst |Rf/Rin/20 - 1| of either leg in either phase, with the switches and replicas in the path, at the input common modes 0, 0.75 and 1.5 V. Its limit of 0.25 % is the sum of the two parts of the gain budget that the core's DC ratio carries: Ron_in against Ron_fb/20 (0.1 %) and the rhigh voltage dependence between Rin and Rf (0.15 %). The random share is not in this row.

Figures of `signoff run signoff/wimshunt_core.toml` on 2026-12-20 with the mirrored tracks, which ended SIGNOFF PASS: DRC clean, 44 devices and 16 ports matched by LVS, extraction done, the ratio row met and the planted fault caught by LVS. Each leg reads the same ratio in both phases to 1e-9. The legs differ by up to 0.022 %, at fast_hot and vcm 0 V, because leg b's voltages lie 10 mV higher.

| Corner | vcm 0 V, leg a / b | vcm 0.75 V, leg a / b | vcm 1.5 V, leg a / b | Worst error |
|---|---|---|---|---|
| tt | 20.0073 / 20.0074 | 20.0098 / 20.0098 | 20.0068 / 20.0068 | 0.049 % |
| slow_cold | 20.0044 / 20.0044 | 20.0069 / 20.0069 | 19.9991 / 19.9987 | 0.035 % |
| fast_hot | 20.0383 / 20.0339 | 20.0333 / 20.0332 | 20.0255 / 20.0254 | 0.192 % |

| Figure | Value |
|---|---|
| Area (bounding box, 122.0 um by 285.3 um) | 34,805 um2 |
| Wiring capacitance, whole extraction (pex item) | 1709 fF |
| j1, j2 | 17.1 fF, 16.6 fF |
| fa, fb (with the bridges' bottom plates) | 36.8 fF, 37.3 fF |
| ina, inb | 31.7 fF, 31.4 fF |
| inp, inn | 13.4 fF, 13.5 fF |
| outp, outn | 17.6 fF, 17.5 fF |
| CPU time of one run of the configuration, fault included | 31 s (21 s wall, machine shared) |

The estimated wire loads were 15 fF on each J and 10 fF on ina, inb, fa and fb. The extraction carries two to four times that on the legs' inner nets. The bridges' top plates are on J and their bottom plates on the Rf lines' far ends, which CH_FB drives from the outputs.

With the strings of seven in place of the single replicas, `signoff run signoff/wimshunt_core.toml` (2026-12-20) again ended SIGNOFF PASS: DRC clean, 56 devices and 16 ports matched by LVS, extraction done, the ratio row met and the planted fault caught by LVS. The strings are 9.53 um tall, so the lower channel and everything above it moved up by 2.8 um, and the cell now measures 122.0 um by 288.1 um (35,151 um2). The whole extraction holds 1737 fF of wiring, j1 and j2 carry 17.7 and 17.1 fF and ra and rb 9.6 and 9.2 fF. The ratio row now reads as follows.

| Corner | vcm 0 V, leg a / b | vcm 0.75 V, leg a / b | vcm 1.5 V, leg a / b | Worst error |
|---|---|---|---|---|
| tt | 20.0073 / 20.0073 | 20.0101 / 20.0101 | 20.0098 / 20.0098 | 0.050 % |
| slow_cold | 20.0045 / 20.0045 | 20.0078 / 20.0078 | 20.0101 / 20.0102 | 0.051 % |
| fast_hot | 20.0380 / 20.0336 | 20.0330 / 20.0329 | 20.0261 / 20.0260 | 0.190 % |
## High-side variant

The variant, wimshunt_high, reads a shunt in a supply rail, with INP and INN from 1.5 V to AVDD + 50 mV (architecture, High-side variant). It shares the ground-side amplifier's divider, phase generator, core units, bridges and CH_FB, and has its own input chopper (bootstrapped), OTA, CMFB and bias tree. Its rows are in signoff/wimshunt_high.toml, which `make check` runs after the ground-side configurations.

### One set of decks for both variants

Every deck that the variant uses includes benches/wimshunt_variant.spice, which includes both top cells and defines two parameters. highside selects the top cell with ngspice's `.if`, in benches/wimshunt_amplifier.spice (and in the stability deck, for its loop), and the variant's configuration sets it to 1 at each of its corners, so no deck is copied. The input common mode is vcm plus tracking times AVDD, so that one row can place INN just below or above a supply that differs between corners. The amplifier file also holds the DIV sources, which the decks with a fixed N = 20 now share with the dc and rejection decks. After the move the ground-side figures at tt read as before to the last digit: dc at vcm 0.75 V gave 20.0418 V/V and -1.06263 uV, cmrr at vcm 0.1 V 122.023 dB and 110.876 dB with 40 mV held (2026-12-21, 23:10).

The first form of the amplifier file put the variant's instance in the first branch of the `.if` and the ground-side one in the `.else`. The nominal figures were unchanged, but the CI check of e5d2bb3 (2026-12-22 from 02:22) drew other mismatch values for the same seeds: cmrr_stretch read 110.4 dB worst against 111.9 dB, and two loaded cmrr samples and one model fit stopped with "timestep too small". Runs of one sample's deck at its operating point showed that the ground-side instance draws the old values when it stands in the first branch, or outside any `.if`, and other values from the `.else` branch, wherever the instance sits in the deck. The ground-side instance now stands first. The variant, whose instance now stands in the `.else`, has no mismatch rows yet, and its draws are to be checked the same way when they come.

At the top of the range the rows put INN at AVDD + 5 mV rather than at AVDD + 25 mV. The function bench's 4.5 A peak then takes INP to AVDD + 50 mV, the top of the input range, and the dc bench's 40 mV puts the common mode at AVDD + 25 mV.

### Isolated switch

Before the bootstrapped switch was designed around an NMOS in the kit's isolbox (design review, finding 31), a throwaway project outside the tree (2026-12-21, 23:02 to 23:08) drew one hv NMOS (2 um / 0.45 um) inside a 12 um by 12 um isolbox PCell with its body tapped on the isolated p-well and the n-isolation contacted, and one hv PMOS in an n-well over the n-buried layer, and ran signoff's DRC, extraction and LVS on them, and ngspice on their schematics.

- DRC was clean for both cells, including the n-buried layer and isolated NMOS rules.
- Magic extracted the NMOS with its body on the isolated well's net, and LVS matched it against a schematic that holds the MOS alone. It extracted the lifted PMOS and matched it too.
- The isolbox itself is carried by neither extraction nor LVS. Magic writes no device for it and no junction, only about 1 fF of wiring capacitance from the n-isolation. A schematic with the kit's isolbox diode fails LVS in signoff ("xiso uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and a netlist of our own with the diode named as the cell's extraction fails its comparison with the layout. The kit's own KLayout LVS, run by hand as a diagnostic, extracts the isolbox but fails the n-isolation port, since its rules never join the n-buried layer to the n-well tap.
- ngspice takes the kit's isolbox subcircuit with the terminals in the order isolated well, n-isolation, substrate, as the cell was wired, and the switch conducts with its body on the input (730 Ohm for 2 um / 0.45 um at tt with Vgs 3.3 V). One 12 um box leaks 14.4 pA from the n-isolation at 3.6 V at tt and at slow_cold and 276 pA at fast_hot, and has 111 fF from the n-isolation to the well and 20 fF to the substrate.
- A schematic that holds the MOS alone, with the isolbox diode one level up in an undrawn level, passed DRC, LVS, extraction and a simulation row, and kept the box's leakage in the simulation.

So the switch's body goes on the isolated well as the plan has it, and the variant's schematics carry the isolbox diodes. Once the variant's core is drawn, the diodes move to the level above the drawn cell, with their sizes kept equal to the drawn boxes by hand, and the isolbox's own LVS stands as an open item with a 'tool:' reason.

### OTA, CMFB and bias of the variant

The variant's OTA is the ground-side OTA with its first stage mirrored: an NMOS pair (150 um / 4 um in 15 fingers, gm/ID 23) on a 7 uA NMOS tail, PMOS folding sources of 6.5 uA (10 um long), PMOS and NMOS cascodes and NMOS loads driven by the CMFB. CH_VG, CH1, CH2, the second stage and the compensation are the ground-side ones. A second bias tree, wimshunt_bias_high, adds the folding sources' gate (vfold, a 10 um PMOS unit) and sets vcn and vcp for the mirrored stage. The CMFB keeps the ground-side sense, reference and error pair, and drives the NMOS loads through a PMOS copy of the reference side's current into a replica of the OTA's cascode and load.

The pair's size was first to come from its flicker noise (design review, finding 32). The ground-side noise bench (2026-12-21, 23:03 to 23:05, every corner at -40 and 125 C) shows that the ground-side pair's flicker is only 2.7 to 3.9 nV/rtHz of the OTA's 24 to 45 nV/rtHz input-referred share, which is mostly channel thermal noise of the pair and the folding sinks plus CH_VG and CH1. An NMOS pair of the PMOS pair's area would give about 8.6 nV/rtHz of flicker, so noise does not bind. Offset does (the NMOS threshold mismatch is 7 mV um against 4.5 mV um), and so does the pair's gate capacitance at J. The pair is 600 um2 a device, which gives 1.60 mV of OTA offset at 3 sigma (300 seeds at tt in a scratch deck).

In a scratch loop of the core's units with 200 Ohm input switches and the stability bench's probes (2026-12-21, 23:24 to 23:30, choppers held), the blocks gave 116 to 120 dB of open-loop gain, 73.5 to 78.6 degrees of differential margin and 59.0 to 67.3 degrees of common-mode margin, and 40.8 to 62.2 nV/rtHz at 50 kHz, over the three corners and both ends of the range. The same scratch loop with the ground-side blocks read 2.3 to 2.6 degrees more differential margin than the stability bench, so the bench figures below are the ones that count.

Failures met on the way, each with its fix:
- The first CMFB with a mirrored output had 37 to 50 degrees of common-mode margin, worst at fast_hot: the mirror adds a pole at cmc, near 1 MHz with 37.5 um / 10 um loads fed from a half-current diode, against a 0.67 MHz crossover. Loads of 16 um / 8 um, a 2 um PMOS mirror and the error pair at gm/ID 4 (1 um / 10 um) put the crossover at 0.54 to 0.60 MHz and give 59 to 67 degrees.
- The first cut drew 51.0 uA at tt against the ground side's 49.2 uA, the mirrored branch adding 1.5 uA. The tail went from 8 to 7 uA, the folding sources from 7 to 6.5 uA and the CMFB tail from 3 to 2 uA with a 1.5 times output mirror, which gives 48.9 uA.
- With 1000 um2 pair devices the differential margin was 65.9 degrees at slow_cold in the scratch loop, about 63.5 expected in the bench, from the pair's gate capacitance at J. The pair went to 600 um2 (73.5 degrees).
- Loads 5 um long, chosen for the cmc pole, raised the offset to 1.84 mV at 3 sigma. At 8 um (16 um wide) the loads give 0.27 mV sigma and the whole OTA 1.60 mV, with the common-mode margin kept.
- An error pair of 0.5 um / 10 um left the outputs 28 to 44 mV below AVDD/2 at slow_cold, since the cmc diode and the loads sat at different drain voltages. A replica of the OTA's cascode and load in the diode branch and a 1 um / 10 um pair keep the outputs within 16 mV of AVDD/2 over the whole range.
- With the ground-side vcn diode scaled to 0.5 uA the loads kept 0.067 V of saturation margin at fast_hot. A narrower vcn diode (0.4 um / 8 um) raises their drains to 0.32 to 0.37 V and leaves 0.14 V.
- Folding sources on vbp's 2 um PMOS unit would give 0.59 mV sigma of input offset from the sources alone, so the second tree has a 10 um unit on vfold (0.15 mV).

At the top of the range J reaches about AVDD + 0.03 V, so the PMOS diffusions of CH_VG and CH1, in their n-well at AVDD, are forward biased by up to 30 mV, and the pair's gate-to-body voltage reaches 3.63 V. The legs now carry (Vcm - AVDD/2)/(Rin + Rf) from the inputs into the outputs, up to about 2 uA a side, which the second stage's NMOS sinks.

### Held phase of the variant

In reset the choppers rest in phase 1, and the phase-1 switches' bootstrap capacitors have never been charged, so the held-phase PMOS alone carries the input (design review, finding 29). Its on-resistance is tens of ohms at 1.5 V, where the NMOS still conducts with its gate at AVDD, but about 1.1 kOhm at the top of the range, so in reset the gain is about 2 % low there. The outputs do follow the input from power-up, and the noise bench's Rin share (33.5 to 46.7 nV/rtHz over the corners) shows that the held phase carries it in the small-signal benches.

This failed the first whole-circuit runs of the loaded cmrr and psrr at the top of the range: 72.6 and 72.2 dB at tt, AVDD - 0.1 V, 40 mV held (2026-12-21, 23:36), against 109 and 101 dB at 1.6 V and 154 and 161 dB with the shunt at zero. A run with the inner nodes saved (00:04) showed that the input switches' on-resistance moved by only 1.5 Ohm over the tone, and that the gain over each half period was steady from the second chopping period on but 0.3 % low in the first, which starts at the first chopping edge, where the rejection window began: the loop was still settling the held phase's gain step, and the step leaked into the 20 kHz line. With the window one chopping period later the same run read 98.9 dB. The rejection decks and wimshunt.measure therefore take settling, the number of whole chopping periods between the first chopping edge and the window, 0 by default so that the ground-side figures are unchanged, and the variant's corners set it to 1. A host sees the same step: the first chopping period after the release of reset, or after a stopped clock, carries the held phase's gain error.

### Bootstrapped input chopper

wimshunt_chopper_boot has CH_IN's ports and phases. Each of its four switches is a 36 um NMOS in four fingers, in an isolbox on its input, with a 0.79 pF bootstrap capacitor (about ten times the switch's gate). While a switch is open its capacitor charges to AVDD between VSS and a PMOS from AVDD. While it is closed, a PMOS puts the top plate on the gate and an NMOS takes the bottom plate to the input. A 4 um hv PMOS in its own n-well on the input, gated by the phase's ph_b, carries the held phase. The gate pull-down is three NMOS in series, the upper two each in its own isolated well on its source, so that none takes more than about 0.9 AVDD. The bottom plate's three NMOS share an isolated p-well on the plate inside an n-isolation on the input. The three PMOS on the top plate share one n-well drawn over the n-buried layer, whose junction to the substrate (up to 6.25 V here) is the isolation's own, and the schematic stands for it with the kit's isolbox.

Its deck (benches/chopper_boot.spice) drives it through the real phase generator from a kit buffer on DVDD at 100 kHz, with CH_IN's wire loads. An input staircase (0.3 V steps to 1.5 V, 0.1 V steps to AVDD, then AVDD + 25 mV and + 50 mV, two chopping periods a level) with about 48 uA drawn from each output gives the on-resistance late in each on-phase, dc sweeps with phase 1 and then phase 2 held and no stored charge give the held on-resistance, and one chopping period with the inputs at AVDD + 50 mV gives every device's largest voltages. wimshunt/chopper.py reads the devices' terminals from the netlist that the run simulated, so a device added to the block is never missed.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Ron chopping at 1.5 V, middle, AVDD + 25 mV (Ohm) | 42.9, 43.7, 44.8 | 37.3, 38.0, 38.9 | 52.8, 53.9, 55.3 |
| Worst slope over 1.5 V to AVDD + 25 mV (Ohm/V) | 1.33 | 1.43 | 1.50 |
| Ron held at 1.5 V, middle, AVDD + 25 mV (Ohm) | 78, 1010, 1144 | 140, 1668, 1440 | 75, 241, 1028 |
| Gate above the input (V) | 2.47 to 2.93 | 2.34 to 2.66 | 2.58 to 3.33 |
| Largest oxide voltage (V) | 3.374 | 3.078 | 3.677 |
| Largest drain to source and junction (V) | 3.376 | 3.068 | 3.687 |
| Largest isolation junction (V) | 5.83 | 5.40 | 6.25 |
| Bootstrap current at N = 20 (uA) | 0.44 | 0.29 | 0.90 |
| CH_IN dead time into the new load (ns) | 3.16 to 3.28 | 3.13 to 3.28 | 3.42 to 3.54 |

(`signoff sim signoff/wimshunt_high.toml chopper_boot`, three corners, 2026-12-22 at 01:52.) The slope is a fifth of its 7.5 Ohm/V, so the core of the variant leaves the replica strings out. Its on-resistance stays within 18 to 35 Ohm of CH_FB's twentieth part.

The device voltages meet 3.65 V at tt and slow_cold and miss it by 27 to 37 mV at fast_hot. With the inputs at AVDD + 50 mV every device between an input and VSS (the open switch, xfollow, the held PMOS and the bottom plate's reset) already sees 3.65 V, so any edge transient reads over the limit: the bottom plate dips 37 mV below VSS at turn-on, the gate 27 mV, and onb rings by 5 to 7 mV. A 24 um reset with a longer xlinkstart gave 3.680 V and holding the pull-down until on is up gave 3.687 V, and both were reverted. The five rows stand in signoff/pending with their figures.

Failures met on the way, each with its fix:
- Ron read 3.2 kOhm at mid range at slow_cold: a helper lifted the bottom plate from on before the gate rose, xlinkstart lost its drive, xlinkoff won and xtopreset drained the top plate. The bottom plate now stays on VSS until the gate is up, by a reset driven from the inverse of the pull-down's middle node.
- xlinkoff at 1.5 um / 0.4 um fought xlinkstart and drew about 2 mA from the top plate at fast_hot. It is 0.3 um / 2 um.
- With a 0.49 pF capacitor the gate drive fell by 0.18 V per volt of input and the slope read 4.8 to 6.2 Ohm/V, since each turn-on pays the gate's off-state charge to its body (gate at VSS, body at the input) out of the capacitor. At 0.79 pF with the 4 um held PMOS it reads 1.3 to 1.5 Ohm/V.
- The first staircase stepped the input while the phase-2 switches were closed, and read them without a turn-on at the new level: 22 Ohm/V from 25 mV steps against 4.8 Ohm/V. Each level now lasts two periods and only phases with a still input are read.
- Transients stopped with "timestep too small" at switching edges: with the bottom plate's n-isolation on the plate, its dips below VSS took its junction to the substrate forward; with n-isolations on other nodes the inner junction stalled on the top plate and on AVDD. It also failed with ideal capacitors and no isolboxes, and chgtol or abstol only moved the failure. The deck now has breakpoints 2 to 9 ns after each CHOP edge, the bottom-plate reset is stronger and xlinkstart sits on the substrate.
- The phase-2 held sweep lost its operating point at fast_hot when it started from the phase-1 sweep's last solution. The deck resets between analyses.
- A NAND for the bottom-plate reset left its series node floating and on's ring took it 0.1 V below VSS, 3.71 V across one device, and an inverter with a weak pull-up was kicked 0.26 V below VSS at turn-off. A plain inverter of the middle node serves.
- xlinkstart saw 3.685 V with link at AVDD and on ringing 85 mV below VSS. A cascode with its gate on AVDD takes it.
- With 1.5 um pull-down devices the next switch came on 0.58 ns before the last went off at fast_hot. At 2 um it is 1.2 ns clear.
- A kick capacitor from onb onto link let the top plate stay lifted after the gate was down, 4.8 V across xlink, and was removed.
- wrdata printed two time points a few fs apart alike at 10 digits, and the measurement refused the file. The deck writes 15 digits.

The gate's gap between one switch going off and the next going on is 2.1 to 5.5 ns, about 2 ns longer than the dead time on the phase lines, so the input is interrupted up to 2 ns longer than CH_FB at each edge, near the gain budget's 0.05 % line for unequal dead time. Each on-phase takes about C_boot times the input from the input through the bottom plate, about 0.25 uA per input at the top at N = 20, which the deck does not measure.

In the whole circuit the variant's first operating points failed at fast_hot with an earlier version of the chopper, with ngspice's transient fallback stopping at the outer diode of a pull-down well (2026-12-22, 00:45). The final chopper converged there.

### Ground-side record with the bootstrapped chopper

`make boot-record` runs the ground-side amplifier's loaded cmrr bench (vcm 1.4 V, 40 mV held) with the variant's core, that is the bootstrapped chopper in place of CH_IN and no replica strings, since the chopper's slope needs none (records/wimshunt_boot_record.toml, whose core file gives the variant's core the ground-side core's name, on schematics). The signed-off circuit does not change.

| Corner | Signed off (drawn core, CH_IN with replica strings) | With the bootstrapped chopper |
|---|---|---|
| tt | 101.36 dB | 110.26 dB |
| fast_hot | 95.25 dB | 97.00 dB |

(Record of 2026-12-22 at 01:53; the signed-off figures from the CI check of 3acf5d9.) The chopper gains 8.9 dB at tt but only 1.7 dB at fast_hot, where the ground-side amplifier's loaded CMRR is set by another line: at fast_hot it reads 98.6 dB at vcm 0.1 V too, where CH_IN's slope is small. We do not adopt it in the ground-side amplifier now. It would add four 0.79 pF capacitors and eleven wells to the drawn core, which signoff's extraction and LVS cannot yet carry, its device-voltage rows are open at fast_hot, and it would leave the worst corner's figure nearly where it is. The question comes back once the variant's core is drawn and the line that sets fast_hot is known.

### Node shunt of the variant

The variant's first full run (2026-12-22 from 01:55) lost its operating point in eleven runs, at fast_hot in most benches and at tt in a noise and a start-up run, with ngspice's transient fallback stopping at an isolbox diode of the chopper. With reset held, the bootstrap switches' inner nodes (top plates, gates, links, the pull-downs' middle nodes) are held only by leakage and by weak devices. A shunt of 10 Gohm on every node, in place of the ground-side configuration's 1 Tohm, found every operating point but one, a noise run at slow_cold and 125 C, vcm 1.5 V, and one start-up run at slow_cold, vcm 1.5 V, stopped with "timestep too small" at a switch's isolbox 7 us into the supply ramp (02:05). At 1 Gohm both ran (62.2 nV/rtHz and 31.5 us), but that shunt is no longer a simulator's aid: it raised the gain by 0.3 % to 20.07 to 20.11 V/V, and the chopper deck's slope to 15.8 to 20.5 Ohm/V, since the weak devices that hold the link and top-plate nodes (xlinkhold, xtopreset) lose to 3 nA (02:13). The variant's configuration keeps 10 Gohm, where the chopper deck's on-resistance reads 1.2 to 2.1 Ohm above its figures at 1 Tohm and its slope 1.72 to 2.06 Ohm/V against 1.33 to 1.50 Ohm/V, and the three rows of the two runs that fail stand in signoff/pending. The same figures say that the chopper's held nodes rely on currents of a few nA, which junction leakage at 125 C approaches, so the next cut strengthens xlinkhold and xtopreset and gives the held nodes a defined level in reset.
