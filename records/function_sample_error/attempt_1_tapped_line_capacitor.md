# function_sample_error, attempt 1: a tapped capacitor along each Rf line

## What was changed

Each bridge capacitor (cap_cmim, C_Rf/6, from J to the far end of its Rf line) was replaced by a capacitor from the line's fourth node to its far end, so that the charge returned at each swap reaches J with the line's own delay instead of in one spike. It was 0.24 pF (C_Rf/6 / (1 - 0.4)^2, plus 6 % for the output's own step at the swap), built as an rhigh strip (w 14.5 um, l 177.83 um) over an NWell joined to the far end, so that it follows the line's rhigh capacitance over the corners, where cap_cmim moves by 10 %. This core landed in commit 66b6737 (2026-12-21 08:36) as `xcapa fa4 fa4 fa rhigh` and `xcapb fb4 fb4 fb rhigh` in the core's schematic, drawn by the layout script of that commit.

## The runs

The function bench of commit 66b6737 at tt, slow_cold and fast_hot, and at slow_cold with AVDD 3.6 V, with the converter's ripple as the bench then drove it: a ramp of 250 ns, a flat top of 250 ns and a 1 A step at each rising CLK edge (a pulse source whose width of zero ngspice read as the whole run). The stability, noise, core ratio and loaded cmrr rows ran on the same core. The figures were recorded in the design notes on 2026-12-21 in commit 4e72b05. A later run of the function bench in the Icarus view with the triangle ripple (pulse width 1 ps) on the same core was recorded there too.

## Figures

| Run | Figure |
|---|---|
| function_sample_error, tt | 0.91 % |
| function_sample_error, slow_cold, AVDD 3.6 V | 1.09 % |
| function_sample_error, slow_cold | 1.53 % |
| function_sample_error, fast_hot | 1.57 % |
| largest sample error at 4 A, every corner | 0.72 % |
| stability_dm, stability_cm, worst | 71.6 deg, 57.5 deg |
| noise, worst | 65.5 nV/rtHz |
| core ratio, worst | 0.190 % |
| cmrr_loaded, slow_cold, vcm 1.4 V | 90.49 dB (95.07 dB with the bridge) |
| cmrr_loaded_mismatch_corners, slow_cold, worst of two samples | 91.67 dB |
| function_sample_error, tt, triangle ripple, Icarus view | 8.4 % |
| same with a Miller capacitor of 2.0 pF in place of 1.4 pF | 6.05 % |

Every miss with the ramp-and-step ripple was the first sample of a 1 A half period.

## Why it was not kept

- It still missed the 1 % limit at slow_cold and fast_hot, and by eight times at tt once the bench's ripple became the triangle that the converter draws.
- The loaded CMRR at slow_cold and vcm 1.4 V fell by 4.6 dB, to 0.5 dB from its row.
- The NWell under each strip, about 3,200 um2 on the far end, adds a junction capacitance of a few hundred fF that the C-only extraction leaves out. 300 fF added in a stand-in deck raised the 4 A first sample by 1.1 to 1.3 %.

The residue at 1 A comes from the converter's 2 MHz ripple at J, which each swap of the legs must invert on J's capacitance, and not from the line (design notes, settling after the chopping edges).
