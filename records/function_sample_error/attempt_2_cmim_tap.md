# function_sample_error, attempt 2: a tap of cap_cmim along each Rf line

## What was changed

As in attempt 1, each bridge was moved from J to the fourth node of its Rf line, but built as a kit MIM capacitor (cap_cmim) instead of an rhigh strip over an NWell, to avoid the strip's junction capacitance. Its value was tuned at tt.

## The run

Exploration decks on 2026-12-21, before commit 4e72b05: the function bench's timeline with a stand-in of the divider (CHOP from a PWL source through a kit sg13g2_buf_1, CLK edges out of the netlist) and the ramp-and-step ripple of the bench at that time. These decks were not committed, and no sign-off run was made of this core. The figures were recorded in the design notes in commit 4e72b05.

## Figures

| Corner | Worst sample error |
|---|---|
| tt (tuned there) | 0.22 % |
| slow_cold | -2.5 to -3.9 % |
| fast_hot | +1.8 to +2.8 % |

## Why it was not kept

cap_cmim moves by 10 % with the cap corner while the line's rhigh capacitance has no corner, so a tap tuned at tt leaves residues of opposite sign at the two extreme corners, each over the 1 % limit.
