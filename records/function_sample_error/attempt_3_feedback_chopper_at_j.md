# function_sample_error, attempt 3: CH_FB at the J end of each Rf line

## What was changed

CH_FB was moved from the output end of each Rf line to its J end, so that each line stays on one output and its far end never swings at a swap. The line's charge then never has to move.

## The run

Exploration decks on 2026-12-21, before commit 4e72b05: the function bench's timeline with a stand-in of the divider (CHOP from a PWL source through a kit sg13g2_buf_1) and the ramp-and-step ripple of the bench at that time. These decks were not committed, and no sign-off run was made of this core. The figures were recorded in the design notes in commit 4e72b05.

## Figures

| Corner | Worst sample error |
|---|---|
| tt, slow_cold, fast_hot | -0.8 to -1.9 % |

## Why it was not kept

- It still missed the 1 % limit.
- Each Rf would stay on one output, so its mismatch would no longer be averaged by the chopping, which is the technique that the amplifier's CMRR rests on.
