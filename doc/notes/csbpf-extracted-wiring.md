# Extracted wiring in stages 2 to 4

## Design

Stages 2 to 4 are not drawn yet, so csbpf carries the wiring of the drawn sampler as its wire loads. We extracted `layout/sampler.tcl` at cc7a950 with the sign-off's Magic commands (capacitance only), and again from a scratch copy of the same script without the mixer switches and the common-mode inverters, which these stages do not have. The scratch copy keeps the space of the inverters, so that every bus keeps its stretch, and draws the CR and dump plates of csbpf as they were before the retrim. Its figures go into csbpf net by net. Couplings of 1 fF or more stay between their nets, and smaller ones go to vss on both nets.

| net | sampler extraction | csbpf (scratch copy) | what it holds |
|---|---|---|---|
| history node (ip qp in qn) | 224 to 233 fF | 162 to 169 fF | 99 to 102 fF to vss, 1.8 to 9.6 fF to each other history node, 6.0 to 6.5 fF to each rotating node, 16 to 17 fF to the dump side of its bit gates |
| rotating node (cr0 to cr3) | 59 to 61 fF | 61 to 62 fF | 24 to 25 fF to vss, 25 fF to the four history nodes (mostly inside the rotation switches), 1.4 to 4.7 fF to the other rotating nodes |
| bw1 dump (d1) | 22 to 25 fF | 22 to 25 fF | 4 to 5 fF to vss, 6.0 to 6.2 fF to its reset partner, 5.7 to 6.2 fF to the bit-gate side across the share switch |
| bw0 dump (d0) | 12 to 13 fF | 12 fF | 4 to 5 fF to vss, 1.8 to 2.0 fF to its reset partner, 2.7 to 3.2 fF to the bit-gate side |
| phase line (ph1 to ph4) | 50 fF | 39 fF | 24 fF to vss, 6.2 to 6.5 fF to the opposite phase, 1.7 to 2.2 fF to each neighbour |

The sampler's history nodes also carry the mixer (13 fF of coupling to inp and inn), the common-mode inverters and their vdd lines. In the chain the history nodes of stages 2 to 4 are routed to one gm-cell output and to the inputs of the next gm-cell (or the 100 fF output load). Those routes are the wire loads of gmcell (10 fF per input, 15 fF per output), so csbpf does not carry them again.

Each stage carries its own phase bus, as the sampler does in its extraction. The top level then carries only the clock trunk from the clock generator, beside the sampler, to the fourth stage. With the four 196 um cells stacked and the gm-cells between them this is about 0.75 mm per phase. A 1 mm line of 2 um m3 between 1 um vss shields at 1 um spacing extracts 143 fF in Magic, so the trunk is 110 fF per line (ip/iniphase.spice and its copies in the pole, pole_codes and clock benches). Each line now carries 968 fF at tt in the clock bench, against 824 fF before.

## What was seen

With the extracted wiring and the old trims (CR 11.77 um, scratch copy w1177 of 339cbb2), the pole bench at tt fitted stages 2 to 4 at 45.08 to 45.55 MHz, against 40.04 to 40.43 MHz at 014be14. Stage 1 stayed at 39.84 MHz. Most of the shift comes from the 55 fF more on each rotating node, whose charge rotates with CR. The history nodes gained about 150 fF each, worth only about -1.3 MHz at the sensitivity given below.

CR at 10.8 um (scratch copy c108, dump plates 2.6 and 2.55 um) then put stages 2 to 4 at 40.09 to 40.52 MHz at tt and 40.29 to 40.91 MHz at ff_hot, but at 37.71 to 38.50 MHz at ss_cold. The spread between tt and ss_cold had grown from about 0.8 to 2.4 MHz. The heavier phase lines slowed the edges at ss_cold (10-90% rise 86 to 97 ps, time above 90% of the supply 179 to 167 ps, clock bench, c108), and the rotation shares were left less finished. After the trim the rotating node holds about the same total as before (241 fF of MIM and 61 fF of wiring, against 286 and 6 fF), so the share time constant itself should not have moved much. We did not run the single-switch bench to confirm this.

## Fix

- The phase drivers and predrivers grew by about 30%. Drivers of 53 and 218 um (+15%) lifted stage 2 at ss_cold from 37.71 to 38.55 MHz, and 60 and 247 um (+30%) to 39.04 MHz (pole, ss_cold, scratch copies c108d and c108e). We kept the +30%, because code 11 sits about 0.6 MHz below code 00 at ss_cold.
- With 60 um the gap at ss_cold was 36.1 ps, over the 35 ps budget, so the driver nfet is 58 um. That gives 34.1 ps at ss_cold and 6.8 ps at ff_hot (clock, scratch copy fin6).
- The larger final-driver gate made the predriver reset too slow at the start of a run. At ss_cold the clock bench stopped with "ph1 is not held high while en is low" for the first en position, because the phases crossed mid-supply only 0.68 ns into the run. The reset nfet of each predriver went from 4 to 6 um and the enn inverter from 3 and 8 um to 4 and 11 um, and the phases now cross mid-supply about 0.6 ns into the run (clock, ss_cold, scratch copies fin2 and fin4). Widening the enable NAND gates along with the reset nfet did not help (fin3), we think because their inputs load enn.
- CR is 10.85 um square (244 fF of MIM, against 286 fF before).
- The dump plates are 1.9 um (bw1) and 2.25 um (bw0), against 3.9 and 3.25 um. The sampler's plates (2.6 and 2.55 um), which carry the same wiring, lost 0.59%, 1.24% and 1.79% per share at codes 01, 10 and 11 on stage 2 (pole_codes, tt, scratch copy fin), about 14% more than the 0.53%, 1.07% and 1.57% of the earlier design (cc7a950). The csbpf history node is lighter than the sampler's, which is the likely reason. The new plates give 0.53%, 1.08% and 1.58%, and widen stage 2 by 3.6%, 7.3% and 10.7% (pole_codes and pole, tt, fin6, against the code-00 radius of the pole bench).

## Results

Schematic csbpf and clkgen, extracted sampler, circuits of commit 3582f31 (scratch copy fin6):

| bench | corner | stage 1 | stages 2 to 4 | radii |
|---|---|---|---|---|
| pole | tt | 39.98 MHz | 40.43 to 40.82 MHz | 0.9255 to 0.9287 |
| pole | ss_cold | 39.73 MHz | 39.28 to 39.84 MHz | 0.9267 to 0.9283 |
| pole | ff_hot | 40.50 MHz | 40.60 to 41.20 MHz | 0.9230 to 0.9278 |
| pole_codes, codes 01 to 11 | tt | 39.08 to 39.57 MHz | 39.44 to 40.33 MHz | 0.9174 to 0.9259 |
| pole_codes, codes 01 to 11 | ss_cold | 38.93 to 39.36 MHz | 38.62 to 39.55 MHz | 0.9185 to 0.9253 |
| pole_codes, codes 01 to 11 | ff_hot | 39.51 to 40.05 MHz | 39.53 to 40.57 MHz | 0.9149 to 0.9255 |
| pole (crossed) | fs_cold | 40.94 MHz | 36.47 to 37.98 MHz | 0.9226 to 0.9259 |

The centres at code 00 were 39.92 MHz (stage 1) and 40.04 to 40.43 MHz (stages 2 to 4) at tt before the change (pole, 014be14). The lowest centre is now code 11 at ss_cold (38.62 MHz) and the highest code 00 at ff_hot (41.20 MHz), which leaves 0.62 and 0.80 MHz to the band edges. Code 11 sits 0.95 MHz below code 00 at tt, 0.66 MHz at ss_cold and 1.03 MHz at ff_hot (stage 2). The image_code11 bench reads 27.48 dB at tt, 27.81 dB at ss_cold and 26.85 dB at ff_hot (27.52, 27.59 and 27.26 dB in the CI run at f73dba7). The image bench on mismatch samples 1 and 2 reads 30.84 to 32.99 dB at tt and 30.28 to 32.42 dB at ff_hot. The startup bench at ss_cold settles the stage-1 common mode in 95.6 ns and every stage in 113.0 ns, as before.

The clock bench with the final drivers (fin6):

| corner | least gap | 10-90% rise | 10-90% fall | time above 90% of the supply | line capacitance | power |
|---|---|---|---|---|---|---|
| ff_hot | 6.8 ps | 58 ps | 72 ps | 230 ps | 1004 fF | 30.4 mW |
| tt | 17.1 ps | 62 ps | 70 ps | 218 ps | 968 fF | 22.7 mW |
| ss_cold | 34.1 ps | 79 ps | 77 ps | 181 ps | 934 fF | 17.0 mW |

Every en position starts within 1.10 LO cycles at tt, 1.22 at ss_cold and 1.04 at ff_hot, and the clock_equal bench starts within 1.30 LO cycles at ss_cold and 0.43 at ff_hot. The clock takes 3.5 mW more at tt than before (19.2 mW at cc7a950), against its 14 mW block budget, which it already missed. The chain bench at tt reads 34.23 mW for the whole IP against the 36 mW row (30.65 mW in the CI run at f73dba7), 32.53 dB of gain (33.67 dB there) and 0.007 degrees of quadrature error. The gain fell because the history nodes of stages 2 to 4 are heavier.

At fs_cold stages 2 to 4 stay below 38 MHz, about 0.5 MHz above the earlier design (35.9 to 37.4 MHz at cc7a950). That case stands in the pending list with the gm-cell common mode.

## Trim sensitivity

The gm-cells are being reworked, and their load on the history nodes will move. Measured on the pole bench at code 00, stages 2 to 4 alike within 3%:

| change | tt | ss_cold | runs |
|---|---|---|---|
| CR MIM, per fF on each rotating capacitor | +0.113 MHz | +0.098 MHz | CR 10.6 against 10.85 um (-10.9 fF), scratch copies scr and fin2 at tt, scr and fin6 at ss_cold |
| load on each history node, per fF | -0.0088 MHz | -0.0078 MHz | 50 fF more on each node, scratch copies sch and fin6 |

A change of 1 um in the CR side moves the MIM by about 44 fF near 10.85 um (2 fF per um2 and 0.19 fF per um of edge at tt), so CR trims in steps of 0.01 um, about 0.05 MHz. Ten fF more on every history node is taken back by about 0.8 fF of CR MIM.

## Open points

- The pole_codes bench fits stage 4 with less widening than stages 2 and 3 (5.5% against 10.5 and 11.4% at code 11 at tt, from r01 r10 / r11), and its code-01 share loses more than its code-10 share. Against the code-00 radius of the pole bench, stage 4 widens by 8.6% at code 11. At 014be14 the same bench gave stage 4 8.3% at code 11 against 10.6 and 11.0% for stages 2 and 3, so the spread was there before and has grown. The stage-4 impulse comes 9 ns after en, and the node difference before the impulse still drifts by about 1% of the response (0.3% at 014be14), so the stage-4 fit is less certain than the others. We have not traced the drift.
- The figures are schematic with wiring carried from the sampler layout, not from a drawn csbpf.
