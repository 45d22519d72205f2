# Error budget and matching sizes

The budget solves the DEM network with the OTA as an ideal virtual ground. Each switch state (CH_IN in phase 1 or 2, CH_FB with CH_VG in phase 1 or 2) is a 2 by 2 linear system in the junction voltage and the differential output, with the output common mode held at VOCM. Every resistor and every one of the eight switches in the two choppers carries its own value. The chopped result is the time-weighted average of the states over one period, with the duty-cycle error and the skew of CH_FB behind CH_IN as parameters. The swapped line capacitance enters as an equivalent conductance of -4 f_chop (C_Rf/6 - C_bridge) across each Rf, which is the mechanism of the first design-review finding.

The figures below come from `python sizing/unit_and_switches.py` (kit simulations) and `python -m wimshunt.budget` (the budget printout, seed 20261219, 4000 samples), both run on 2026-12-19 with the sizes now in spice/wimshunt_core.spice. The tests run with `build/venv/bin/python -m pytest tests/test_budget.py`.

## Sizes

| Item | Value | Source |
|---|---|---|
| rhigh unit | w 2.50 um, l 177.83 um, 100 kOhm | unit_and_switches.py |
| Unit sigma(dR/R) | 0.244 %, from 5.14 % um / sqrt(W L) | Monte Carlo, res_typ_mismatch, seeds 11 and 12, 400 copies a width |
| Unit capacitance to body | 49.3 fF, equal at every res corner | AC run of one unit |
| C_Rf (ten units) and bridge C_Rf/6 | 0.493 pF and 82 fF | |
| CH_IN | wn 28.62 um, wp 0.30 um | width grid search at a 100 Ohm tracking limit over 0 to 1.55 V, then wimshunt_chopper at three corners |
| CH_FB | wn 0.90 um, wp 4.62 um | same run |

The Monte Carlo confirms that the kit draws each rhigh instance on its own and that the seed comes from `.option seed`, not from `set rndseed` in the init file. The measured unit sigma against area is in sizing/results/rhigh_unit_mc.csv.

| Corner | Ron_in over 0 to 1.55 V (Ohm) | Ron_fb over VOCM +/- 0.55 V (Ohm) | worst abs(Ron_in - Ron_fb/20) (Ohm) |
|---|---|---|---|
| tt | 48.3 to 113.9 | 1742 to 2685 | 85.9 |
| slow_cold | 42.4 to 186.6 | 2109 to 2835 | 99.3 |
| fast_hot | 58.1 to 109.5 | 1550 to 2832 | 83.5 |

The tracking limit is taken over every pair of an input and an output voltage, because the input common mode and the output swing are independent. It binds at slow_cold, where the CH_IN NMOS near the top of the input range has little overdrive left (body effect at 3.0 V and -40 C) and the PMOS helps little. CH_IN comes out as a wide NMOS with a token PMOS. The plan's 50 Ohm limit asks for a 59 to 71 um NMOS, about six times the width that the offset budget assumed for its charge injection, so we took the 100 Ohm point over the real input range (1.5 V common mode plus the 50 mV full scale). It costs up to 0.2 % of systematic gain, which the gain rows judge. The trade printed by the same run shows the cost.

| Input top | Tracking limit | CH_IN wn / wp (um) | CH_FB wn / wp (um) |
|---|---|---|---|
| 1.6 V | 50 Ohm | 71.2 / 1.1 | 1.9 / 9.6 |
| 1.55 V | 50 Ohm | 59.3 / 0.3 | 1.9 / 8.0 |
| 1.55 V | 100 Ohm | 28.6 / 0.3 | 0.9 / 4.6 |
| 1.5 V | 100 Ohm | 23.9 / 0.3 | 0.9 / 3.9 |

## Mismatch after DEM

Switch on-resistance mismatch at tt (mos_tt_mismatch, seed 21, 100 copies) is 1.17 % for CH_IN at 1.55 V and 1.22 % for CH_FB at VOCM.

| Term, 3 sigma | Unchopped | After DEM | Allocation |
|---|---|---|---|
| CMRR, resistors and switches (uV/V) | 384 (68.3 dB) | 5.3 (105.5 dB) | 1 |
| CMRR, resistors only (uV/V) | 386 | 0.39 | |
| PSRR through VOCM (uV/V) | 192 | 2.7 | 1 |
| Gain, random ratio averaged over both legs (%) | | 0.40 | 0.35 |
| Gain, 2 ns skew between CH_IN and CH_FB (%) | | -0.08 | |
| Gain, Ron tracking, worst corner (%) | | +0.20 | 0.1 |

Resistor mismatch cancels exactly at 50 % duty and leaves 2 dce of the unchopped term, as expected. The switches do not cancel, because phase 1 and phase 2 route each leg through different transmission gates. Their mismatch is therefore a residue of its own, and it sets the DEM figure, as the chopped class-D DEM thesis also finds for its input and feedback choppers (section 2.4.1 and appendix 6.1). A skew between CH_IN and CH_FB puts the network into a state with inverted signal gain for the skew time at each edge, so it costs 4 skew/T of gain (0.08 % at 2 ns) but cancels for the common mode.

## Swapped line capacitance

| Corner | Rf (MOhm) | No bridge (%) | Bridge C_Rf/6 (%) | Bridge 0.96 C_Rf/6 (%) |
|---|---|---|---|---|
| tt | 1.000 | +3.28 | 0.000 | +0.131 |
| slow_cold | 1.454 | +4.78 | -0.478 | -0.267 |
| fast_hot | 0.596 | +1.96 | +0.196 | +0.266 |

The residue is -(2 f_chop C_Rf Rf / 3) m for a bridge mismatch m. The rhigh capacitance in the kit model has no corner, while cap_cmim moves by +/- 10 % with the cap corner, so m follows the cap corner and is largest where Rf is highest. Rf at each corner is computed from the sheet resistance and the kit's temperature coefficients, not simulated.

## Open points

- The swapped-line residue misses the 0.25 % allocation at slow_cold (0.48 %) with a cap_cmim bridge of C_Rf/6. A bridge of 0.96 C_Rf/6 balances the two corners at 0.27 %, still above it.
- Random ratio mismatch with a 0.25 % unit gives 0.40 % at 3 sigma, against 0.35 % in the gain budget. The allocation needs a unit sigma of 0.21 % (about 630 um2, w 3 um), which raises C_Rf by 45 %.
- CH_IN at 28.6 um is still more than twice the width that the offset allocation for its charge injection assumed, and the Ron tracking term is twice its 0.1 % line.
- The switch part of the DEM residue (5.3 uV/V) exceeds its 1 uV/V line. The total CMRR budget still closes near 92 dB.
