# Dump shares at ss_cold

## What was seen

The dump path was to settle within a fifth of the full-drive on-time at ss_cold, a time constant of about 44 ps against the 222 ps that the rotation budget gives. A DC sweep of one nfet_01v8_lvt with source and drain at VM (0.77 V) reads these on-resistances:

| corner | gate | on-resistance |
|---|---|---|
| tt, 27 C | 1.80 V | 1.83 kohm um |
| ff, 105 C | 1.98 V | 1.44 kohm um |
| ss, -40 C | 1.62 V | 6.8 kohm um |
| ss, -40 C | 1.55 V | 24 kohm um |

With the body at vss the threshold at ss_cold is near 1.47 V of gate at VM, not 1.37 V, so a phase that peaks near 1.55 V leaves every switch barely on.

The chosen dump path gives these time constants, from the table above and the dump capacitance (57 fF for bw1 and 35 fF for bw0 at tt, about 10% more at ss_cold):

| corner | bw1 | bw0 |
|---|---|---|
| tt | 35 ps | 42 ps |
| ff_hot | 26 ps | 32 ps |
| ss_cold, phases at 1.62 V | 141 ps | 173 ps |
| ss_cold, phases at 1.55 V | 410 ps | 504 ps |

In the pole bench at code 11, 2.6% of each bw1 share and 1.5% of each bw0 share was left at the falling edge of the phase at tt, and 1.5% and 1.4% at ff_hot (stage 2, differential dump voltage against the node side of its share switch). These residues include the charge that the switch releases as it turns off, so they do not fall with the time constant alone. The pole_codes bench at ss_cold cannot show the settling, because the rotation hardly works there (every centre is 1 to 12 MHz), although the dumps still lower the stage-2 radius from 0.9812 at code 01 to 0.9755 and 0.9727 at codes 10 and 11.

## Cause

A dump time constant of 44 ps at ss_cold with the phases at 1.62 V needs share switches of about 16 um for bw1 and 10 um for bw0, about 90 um of gate per stage on every phase line. The note on dump switch load shows that 116 um per line already moved the code-00 centre by 1.1 MHz at tt. With the phases at 1.55 V no reasonable width settles.

## Still open

The dump path is sized for the phase lines, not for the ss_cold rule. An unfinished dump share loses less charge, so at ss_cold the wider codes come out narrower than at tt, which keeps image rejection but shrinks the code steps. The rule can be met once the corner work on the clock and the node level gives the switches more overdrive (a lower VM, or phases that reach the rail), and the dump widths should then be set again against the line load that the clock generator can drive.
