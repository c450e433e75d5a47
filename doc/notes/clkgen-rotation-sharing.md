# Charge sharing unfinished at ss_cold

## What was seen

With the rebuilt clock generator the phases reached the rail at ss_cold (1.68 V top, about 270 ps wide at mid-supply, 64 to 80 ps edges), but the pole bench still fitted stages 2 to 4 at 32.7 to 33.6 MHz and stage 1 at 38.5 MHz, with radii of 0.925 to 0.928 (pole bench, ss_cold, schematic, 16 um rotation switches).

## Cause

The 16 um switches share too slowly at ss_cold, so part of each share is left on the rotating capacitor. A bench of one switch between a rotating and a history capacitor at ss_cold, with both nodes near the 0.70 V that stages 2 to 4 sit at there, gave a time constant near 60 ps once the gate was at 1.62 V, and about 16% of the step was still left 200 ps after a gate edge of 74 ps. Stage 1 sits at 0.66 V and keeps more overdrive, so it moved less. The same chain with ideal phase sources (20 ps edges, 292.5 ps wide, full supply) fitted 40.2 to 41.7 MHz with the 16 um switches, so the clock edges alone decide the centre at that width.

## Fix

The rotation switches (xs.. in csbpf and sampler) are 28 um in two fingers, with the rotating capacitor on the shared inner drain, so the junction on the rotating node does not grow. The wider gates still add overlap and channel capacitance to that node, and the centres at tt rose by about 1.2 MHz, to 40.9 to 41.6 MHz. That leaves 0.4 MHz to the 42 MHz limit, so the rotating capacitors should be trimmed down by about 3% (csbpf from 11.9 to about 11.7 um, sampler from 10.6 to about 10.45 um, estimated from the centre shift and not simulated) in the next trim of the filter. The single-switch bench gives a time constant near 34 ps, and about 4% is left 200 ps after a 74 ps edge. Every phase now stays above 90% of the supply for at least 186 ps at ss_cold (clock bench), about 5.5 time constants of the 28 um switch with its gate at the supply. The pole bench fits 40.5 to 41.2 MHz at ss_cold with radii of 0.924 to 0.926.

Each phase line carries about 0.67 pF instead of 0.48 pF, and the phase drivers grew with it (see the note on the phase gap). The clock bench reads 16.8 mW at tt with all switch gates, over the 14 mW that the plan gave the clock generator, and the chain reads 27.2 mW at tt against the 36 mW limit. The dump switches later raised it to 19.2 mW (see the note on clock power).

The wider switches cost gain. The chain at tt reads 26.96 dB against 28.5 dB in the last sign-off run, and the stage radii at tt fell from 0.925 to 0.929 to 0.923 to 0.927. We have not separated how much of this comes from the switch channel charge and how much from the higher centres.
