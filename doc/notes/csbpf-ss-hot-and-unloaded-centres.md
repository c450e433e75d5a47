# CS-BPF centres at ss_hot and with unloaded outputs

## What was seen

The sign-off corners never put slow transistors at 105 C, and every bench loaded the outputs with the full 100 fF. Two cases missed the IF centre row on the circuits of b851c45 (pole bench, extracted sampler, `signoff sim` by hand, centres in MHz):

| case | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|
| ss_hot (ss, 1.62 V, 105 C, high R and C) | 39.08 | **35.77** | **35.91** | **36.64** |
| ss, 1.62 V, 105 C, typical R and C | 40.37 | **37.40** | **37.54** | 38.30 |
| ss_cold, for comparison | 39.74 | 39.32 | 39.45 | 39.84 |
| ff_hot, outputs unloaded | 40.51 | 40.62 | 40.73 | **42.25** |
| ff, 1.62 V, 105 C, low R and C, outputs unloaded | 41.16 | 40.72 | 40.81 | **42.38** |
| ff, 1.62 V, -40 C, low R and C, outputs unloaded | 40.51 | 40.98 | 41.16 | **42.09** |
| tt, outputs unloaded | 39.98 | 40.45 | 40.53 | 41.75 |

## Cause

Stage 1 held, because its rotating capacitance is less than two thirds of that of stages 2 to 4. We saved the rotating nodes of stage 2 in a scratch copy of the pole deck and read, in each ph1, the differential between the rotating capacitors and the history nodes that they share with. 60 ps before the phase fell 6.5% of the step was left at ss_hot, 2.5% at ss_cold and none at tt and ff_hot. The decay after the phase reached 1.5 V took about 58 ps at ss_hot, 40 ps at ss_cold and 27 ps at tt. The phases are alike at ss_hot and ss_cold (above 1.5 V for about 194 and 203 ps, top 1.66 and 1.68 V), and the nodes sit at 0.72 and 0.70 V. What differs is the switch. A DC run of one 28 um switch at ss, with its gate at 1.66 V and 1 mV across it, gave 130 ohm at 105 C with the nodes at 0.72 V, against 97 ohm at -40 C. The high MIM corner cost 1.6 MHz more, from the share and from the fixed wiring in CR.

Stage 4 is the csbpf of stages 2 and 3, whose history nodes also carry the input of the next gm-cell (about 155 fF). The nodes of stage 4 carry only the output load, so stage 4 sat highest with 100 fF and moved up by about 1 MHz with none.

## Attempts

Each row is a scratch copy of b851c45 with one change, run with the pole bench. The first four were not retrimmed.

| change | stage 2 at ss_hot | stage 2 at tt | kept |
|---|---|---|---|
| none | 35.77 | 40.45 | |
| phase driver pfets 247 to 296 um | 36.32 | 40.42 | no, 0.55 MHz for 20% more driver |
| gm-cell common-mode nfets 1.5 times wider, stages 2 to 4 43 mV lower | 37.91 | 40.24 | no, the gm-cell nfet cascode is already in triode at ss_hot and would lose 43 mV more |
| rotation switches 36 um | 39.10 | 41.83 | no, too little once retrimmed |
| rotation switches 44 um | 41.46 | 43.14 | |
| 40 um, CR 10.44 um, stage 4 10.28 um | 38.76 | 40.49 | no, stage 4 unloaded read 42.08 MHz at ff, 1.62 V, 105 C |
| 44 um, CR 10.24 um, stage 4 9.98 um, driver nfets 61 um | 38.94 | 40.23 | first fix, commit c9b9388 |

The wider switches load each phase line with 192 um more gate, about 1.16 pF against 0.97 pF at tt. The clock bench then read 1.8 ps of gap at ff_hot against the 5 ps of the clock budget, because the heavier line slows the end of the old phase more than the start of the new one. Driver nfets of 61.3 um gave 5.18 ps at ff_hot and 35.15 ps at ss_cold, and driver pfets of 238 um 5.39 and 35.71 ps, so the 30 ps between the two ends of the clock budget leave no room, and 61.15 um sits on both ends.

The first fix held every supply and temperature end, but `make crossed` at c9b9388 fitted stages 2 and 3 at 42.50 and 42.58 MHz at ss_cold_rc_low, where they had held 41.29 and 41.43 MHz, and stage 4 at 38.09 MHz at ff_hot_rc_high and sf_cold. With one plate about 40% of CR is wiring and junction, and about 10% of CH, so the ratio moves by 2 to 3% against each MIM corner. The 28 um switches had hidden this at the slow corners, whose unfinished shares pulled the centre the other way. The kit moves the side of a MIM plate with its corner as well (0.15 um, plus or minus 0.095 um), so small units make CR follow the corner further. Nine units per CR brought stages 2 and 3 to 41.66 and 41.73 MHz at ss_cold_rc_low and 39.77 and 39.83 MHz at ff_hot_rc_high (scratch copy c3, before the last retrim). The schematic holds the wiring at its typical extraction in every corner, so this balance holds only as far as the wiring follows the MIM less than the plates do.

## Fix

- The rotation switches of csbpf are 44 um in two fingers, with the rotating capacitor on the shared inner drain.
- Each rotating capacitor is nine MIM units, 3.282 um square in stages 2 and 3 (212 fF) and 3.23 um in stage 4 (206 fF), a parameter of csbpf that the top level sets for stage 4. Stage 4 sits about 0.45 MHz below stage 3 with 100 fF and about 0.45 MHz above it with none.
- The phase driver nfets are 61.15 um against 58 um, which gives back the gap at ff_hot.

The sampler and its rotation switches are unchanged.

## Results

Pole bench at the circuits of eaeb7c3 (extracted sampler, every other block as schematic), centres in MHz. Stages 1 to 3 read the same with either load. The locked corners come from the `.ci/run` in a clean clone at eaeb7c3, the others from `make crossed` at eaeb7c3.

| corner | stages 1 to 3 | stage 4, 100 fF | stage 4, 0 fF |
|---|---|---|---|
| tt | 39.89, 39.79, 39.84 | 39.46 | 40.34 |
| ss_cold (1.62 V, -40 C) | 39.57, 40.74, 40.79 | 40.40 | 41.21 |
| ff_hot (1.98 V, 105 C) | 40.49, 39.37, 39.45 | 39.34 | 40.33 |
| tt, 1.62 V, -40 C | 40.09, 40.26, 40.32 | 39.74 | 40.63 |
| tt, 1.62 V, 105 C | 40.35, 40.04, 40.08 | 39.80 | 40.69 |
| tt, 1.98 V, -40 C | 39.39, 39.29, 39.39 | 38.85 | 39.73 |
| tt, 1.98 V, 105 C | 39.93, 39.72, 39.79 | 39.47 | 40.36 |
| ss_hot (1.62 V, 105 C) | 38.50, 39.33, 39.43 | 39.36 | 40.15 |
| ss, 1.98 V, -40 C | 39.01, 39.87, 39.96 | 39.37 | 40.17 |
| ss, 1.98 V, 105 C | 39.50, 40.20, 40.26 | 39.84 | 40.64 |
| ff, 1.62 V, -40 C | 40.48, 39.64, 39.80 | 39.05 | 40.05 |
| ff_low_supply (1.62 V, 105 C) | 41.07, 39.74, 39.80 | 39.63 | 40.63 |
| ff, 1.98 V, -40 C | 40.51, 38.84, 39.03 | 38.46 | 39.43 |

Every stage holds 38 to 42 MHz at every crossing of the supply and temperature ends with either load, and at every other crossed corner (38.14 MHz for stage 4 at sf_cold with 100 fF to 41.89 MHz for stage 4 at ss_cold_rc_low with none, see the note on crossed corners). High supply at cold puts stages 2 to 4 lowest at tt and ff. Why has not been traced.

The chain bench at ss_hot reads 20.04 dB of gain, 13.58 dB of return loss and 0.019 degrees of quadrature error (`signoff sim` at eaeb7c3), against 20.40 dB with the one-plate CR of the first fix. At the high MIM corner the one-plate CR fell against CH, which narrowed the stages and gave them more gain, and the nine units take that back. That is the least margin of any row at any corner we ran. The image bench at ss_hot reads 30.90 and 28.34 dB on mismatch samples 1 and 2 (`signoff sim --samples 2` at eaeb7c3). In the CI run the clock bench reads 24.83 mW at tt against 22.7 mW before, with 1160 fF on each phase line, and the chain 35.26 mW against the 36 mW row (33.29 mW before). The least gap is 5.06 ps at ff_hot and the largest 35.04 ps at ss_cold.
