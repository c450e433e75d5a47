# Source temperature of the noise bench

## What was seen

The noise bench held its source resistors at 290 K with dtemp from a parameter and never checked that the hold took effect. Had dtemp been dropped, the source noise would have grown with the corner temperature, and 7.15 dB at ff_hot would have read about 6.25 dB and passed.

## Fix

The front decks now check the source. For every folding harmonic the output noise of the two source resistors must be 4kT0R|H|^2/2 at 290 K within 1%, with |H|^2 taken as the ratio of the output to the input-referred spectrum of the same run and the 2 counting the two resistors that share the one emf. Outside 1% the bench stops with an error and prints no figure. It prints the ratio farthest from 1 as source_check, which read 1.00000 at tt, ss_cold and ff_hot in the `.ci/run` at 7b3b188. The unit tests read a 50 ohm pad and a balanced source with unequal terminations at 1 when the source is held, at 378.15/290 at 105 C and 233.15/290 at -40 C when it is not, and fail on a missing source vector.
