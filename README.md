# Iniphase

Iniphase is a discrete-time IF strip on SKY130 for a SAW-less cellular low-band receiver. A complementary common-gate LNTA turns the 760 MHz input into current, a passive mixer commutates that current with four 25% phases of an 800 MHz LO, and four complex charge-sharing bandpass filters (CS-BPF) with inverter gm-cells between them select the 40 MHz IF and reject the 840 MHz image. The outputs are the I/Q history nodes of the last stage. Every block is hand-written SPICE on the kit's devices. Every figure below comes from a transient with real clock edges, except the noise figure, which is an estimate from .noise and kT/C.

```
 rfp,rfn ─► lnta ─► sampler (mixer + CS-BPF 1) ─► gmcell I,Q ─► csbpf 2 ─► gmcell I,Q ─► csbpf 3 ─► gmcell I,Q ─► csbpf 4 ─► outip,outin,outqp,outqn
                       ▲                                           ▲                        ▲                        ▲
 clkp,clkn,en ─► clkgen ─ ph1..ph4 ────────────────────────────────┴────────────────────────┴────────────────────────┘
 ibias ─► mirrors in each block                  bw1,bw0 ─► dump capacitors in every stage (static)
```

## Results

The sampler is drawn, and every figure below simulates its extraction in place of its schematic; the other blocks are schematic. The figures come from the whole `signoff run signoff/iniphase.toml` of a `.ci/run` in a clean clone at commit eaeb7c3, with an empty HOME. Its last line read SIGNOFF OPEN, because one row (model_agreement) is not built yet and stands in `signoff/pending`. Where a row holds several values (four stages or four mismatch samples), the range is given. Missed figures are in bold.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, function (quadrature error) | at most 5 deg | 0.006 | 0.020 | 0.002 |
| image_rejection (four samples) | at least 25 dB | 30.12 to 30.99 | 28.65 to 31.23 | 29.98 to 30.62 |
| if_centre (four stages) | 38 to 42 MHz | 39.46 to 39.89 | 39.57 to 40.79 | 39.34 to 40.49 |
| conversion_gain | at least 20 dB | 32.44 | 29.86 | 32.21 |
| return_loss | at least 10 dB | 37.61 | 23.30 | 21.62 |
| noise_figure (estimate) | at most 7 dB | 5.54 | 4.83 | 6.89 |
| clock_start | at most 10 LO cycles | 1.10 | 1.23 | 1.05 |
| clock_overlap | at least 0 ps | 16.0 | 35.0 | 5.1 |
| power | at most 36 mW | 35.26 | | |
| filter_stability (four stages) | at most 0.98 | 0.9257 to 0.9296 | 0.9267 to 0.9281 | 0.9231 to 0.9297 |
| startup | at most 200 ns | 72.1 | 104.9 | 69.5 |
| model_agreement | at most 3 dB | not built | not built | not built |
| image_rejection_stretch (stretch, four samples) | at least 30 dB | 30.12 to 30.99 | **28.65** to 31.23 | **29.98** to 30.62 |
| noise_figure_stretch (stretch) | at most 6 dB | 5.54 | 4.83 | **6.89** |

The project adds rows of its own for the design review, the output load and the bandwidth codes:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup_common_mode (stage-1 common mode within 10 mV) | at most 100 ns | 70.6 | 87.4 | 63.8 |
| startup_no_latch (settled level against the operating point) | at most 50 mV | 1.5 | 16.7 | 2.8 |
| stage1_cm_mismatch (four samples, within 50 mV of 0.753, 0.665 and 0.850 V) | window | 0.741 to 0.758 V | 0.644 to 0.674 V | 0.843 to 0.856 V |
| if_centre_unloaded (four stages, nothing on the outputs) | 38 to 42 MHz | 39.79 to 40.34 | 39.57 to 41.21 | 39.37 to 40.49 |
| clock_equal_start (start from equal latch rails) | at most 10 LO cycles | 0.54 | 1.31 | 0.43 |
| image_rejection_code11 (nominal sample) | at least 25 dB | 27.80 | 28.24 | 27.25 |
| if_centre_code01, 10, 11 (four stages) | 38 to 42 MHz | 38.33 to 39.48 | 38.79 to 40.42 | 38.23 to 40.04 |
| filter_stability_code01, 10, 11 | at most 0.98 | 0.9176 to 0.9269 | 0.9185 to 0.9250 | 0.9149 to 0.9273 |

Every binding row that is built holds at the three corners. The noise estimate holds 7 dB with 0.11 dB to spare at ff_hot, after the seventh attempt on the LNTA (see the note on LNTA noise), and the power row holds with 0.74 mW to spare at tt. The stretch rows miss, and the stretch image row misses on some samples at ss_cold and ff_hot. The stage-1 common mode settles within the project's 100 ns at every corner, after the LNTA start-up was reworked for its core replica (see the note on stage-1 start-up after the LNTA replica). The Python model's error part is not built yet. At the crossed corners, which the sign-off does not run, every stage holds 38 to 42 MHz with 100 fF and with nothing on the outputs, and so it does at every other crossing of the supply and temperature ends. There the noise estimate misses 7 dB at four hot crossings, by most at ss_hot (ss, 1.62 V, 105 C, high R and C), where the LNTA gm is lowest. At ss_hot the conversion gain holds 20 dB by only 0.04 dB and the gm-cell cascodes leave saturation with the output swing, and at fs_hot the LNTA input pfet leaves it. These stand in `signoff/pending` (see the notes on crossed corners and on the CS-BPF centres at ss_hot and with unloaded outputs).

Records too long for CI, each with the commit that made it:

| record | target | result |
|---|---|---|
| image rejection on 30 mismatch samples at tt | `make mismatch` at 2246441 (the circuits of the CI run at bc84626, not run again on the 44 um rotation switches) | least 29.60 dB, mean 30.42 dB, standard deviation 0.39 dB; stage-1 common mode 0.730 to 0.774 V; the log ends with FAILED because `signoff sim` at tt also judged the ss_cold and ff_hot windows of stage1_cm_mismatch on the tt samples, though those rows name their corners |
| bandwidth codes on four mismatch samples | `make codes` at 5a5a6fe (stages 2 to 4 with the extracted wiring, the LNTA and gm-cells before the start-up rework, not run again since) | every code holds 25 dB on every sample at every corner, code 11 at 26.40 dB or more (sample 3 at ff_hot); earlier records are in the note on bandwidth codes on mismatch samples |
| crossed corners | `make crossed` at eaeb7c3 (the circuits of the CI run at eaeb7c3); the chain startup bench last ran by hand at the seven older crossed corners at de0cc77 and has not run at ss_hot | every stage 38.14 to 41.89 MHz with 100 fF and with nothing on the outputs at the eight crossed corners, and 38.46 to 40.69 MHz at the eight other supply and temperature ends; noise estimate 7.11 to 9.14 dB at sf_hot, ff_low_supply, ss_hot and ff_hot_rc_high; LNTA input pfet 41.8 mV into triode at fs_hot; LNTA gm 35.6 mS and output resistance 25.4 kohm at ff_low_supply; at ss_hot LNTA gm 26.2 mS and return loss 13.6 dB, gm-cell cascodes about 30 mV into triode with the output swing and 1.169 mS; LNTA alone 5.46 to 6.12 dB at the hot crossings; clock gap 35.2 ps at ss_cold_rc_low and 4.98 ps at ff_hot_rc_high; stage 1 alone at 42.53 MHz at ss_cold_rc_low (note on crossed corners) |

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. `signoff run signoff/iniphase.toml` runs every bench at every corner, with the mismatch samples, and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and the IP is not signed off.

## Set-up

On a fresh machine with the kit and tools in place, two commands do everything:

| command | what it does |
|---|---|
| `make sim` | builds the sampler layout, then runs the chain bench at tt and prints its figures (4.1 minutes, 247 s, in a fresh clone at commit bc84626 with an empty HOME, on this 8-core machine with nothing else running) |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in `signoff/` (as `.ci/run`: 28 to 46 minutes and 196.5 to 319.2 CPU minutes on this 8-core machine, in clean clones at commits 7b3b188, d75229d, eaeb7c3 and 743b01e with an empty HOME, the last two on a day when the machine ran 40 to 60% slower; 86 minutes on 2 cores with `taskset -c 0,1` at 7b3b188, not run since) |
| `make codes` | runs image_code01, image_code10 and image_code11 on four mismatch samples at every corner, with logs in `build/codes` (long, not part of CI) |
| `make layout` | draws the sampler into `build/layout/sampler.gds` and redraws `doc/sampler-layout.png` (seconds, needs Magic and KLayout's Python module at `$PYTHON_EXE`) |
| `make crossed` | runs the lnta, gmcell, clock, pole, noise and stage1 benches once at eight crossed corners, and the pole bench at the eight other crossings of the supply and temperature ends, and writes `doc/notes/crossed-corners-results.md` (long, not part of CI) |
| `make mismatch` | runs 30 mismatch samples of the image bench at tt and writes their least, mean and standard deviation to `doc/notes/image-mismatch-results.md` (long, not part of CI) |

Both first make a Python virtual environment in `build/venv` with the packages of `requirements.txt` (numpy and pytest), which the measurements need. The machine must have ngspice, the sky130A PDK in `$PDK_ROOT` and `signoff`. `.ci/run` checks for them, installs python3-venv if it is missing, and runs `make test`.

## Ports

| port | direction | function |
|---|---|---|
| rfp, rfn | input | RF input, 50 ohm per side (100 ohm differential), DC level set by the LNTA, to be driven through DC blocks |
| clkp, clkn | input | differential 1.6 GHz clock, rail to rail, 40 ps edges, duty of clkp between 49.5% and 50.5% |
| en | input | high runs the divider; low resets it and holds all four phases high, which joins the nodes of every filter stage; hold it low while the supply ramps |
| ibias | input | 20 uA reference current into the chip, mirrored inside each block |
| bw1, bw0 | input | static bandwidth bits; 00 is the narrowest band and the one the specification judges |
| outip, outin, outqp, outqn | output | history nodes of the fourth CS-BPF, to be loaded by at most 100 fF each |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 105 C |

The duty of the input clock sets the phase widths, because the two divider latches update on opposite edges. At 50.5% duty ph1 and ph3 are about 5.4 ps longer than ph2 and ph4 (clock bench, tt, schematic), and the image bench runs at that end of the range.

### Start-up

Hold en low while the supply ramps. The startup figures hold for a 20 ns supply ramp with ibias flowing, en low through the ramp and raised at 30 ns, and the clock running. After a supply ramp of 1 us the gm-cell gates settle through their 490 kohm bias resistors, and start-up takes several hundred ns longer at ss_cold and ff_hot, failing the 200 ns row.

The startup figure is the settling of the stage common modes. The LNTA releases its gm-stage later, when its start signal falls, and the output reaches its full amplitude only after that.

## Design

Four phases of the LO give one charge packet per phase, 3.2 GS/s. Each CS-BPF stage has four 4 pF history capacitors (CH) and four rotating capacitors (CR), and in every phase each CR moves one node along I+, Q+, I-, Q-. The complex pole a + j(1-a) with a = CH/(CH+CR) therefore advances once per phase, and a = 0.927 puts its angle at 40 MHz. The mixer moves the LNTA output node in the same order, so its capacitance acts as a second rotating capacitor in stage 1. The mixer and stage 1 form one cell (sampler) with its own, smaller CR. Stage 4 also has smaller rotating capacitors than stages 2 and 3, because its nodes carry the 0 to 100 fF of the outputs in place of the input of a gm-cell, and it sits with them at the middle of that range. In stages 2 to 4 each CR is nine small MIM units. About 40% of CR is wiring and switch junction, against about 10% of CH, and the edges of small units follow the MIM corner as well, so CR follows the corner about as CH does and the ratio holds. Every stage is trimmed against its pole fitted in place, over the supply and temperature ends of tt, ss and ff and the crossed corners.

Every history node sits at VM, the threshold of the common-mode inverters (about 0.77 V at tt). Stage 1 is held by its own common-mode inverters, and stages 2 to 4 by the common-mode inverters of the gm-cells that drive them. In each group half the inverters are diode-connected and half cross-coupled, so the common mode is held and the differential conductance cancels.

While en is low all four phases are high. Every rotating capacitor then joins the four nodes of its stage, and each stage starts with no differential offset when en releases the divider. The release is retimed to the falling edge of clkp, so the first divider transition always gets a full half period.

### Bandwidth codes

The static bits bw1 and bw0 widen the band by dumping a fixed share of the differential charge. Each bit has one dump capacitor on every history node, behind a static bit gate, and all four nodes of a stage share with their dumps at once, so the history charge of I and Q loses alike. bw1 shares in ph1 and ph3, bw0 in ph2 and ph4, and in the phase after each share the I+ and I- dumps (and the Q+ and Q- dumps) are shorted together, which clears their differential charge without a reference. A loss L per share scales the pole radius by about sqrt(1 - L), and the bandwidth of a stage follows -ln(radius). The loss of code 11 is capped so that image rejection keeps its margin over 25 dB. In stage 1 the mixer adds I in ph1 and ph3 and Q in ph2 and ph4, so bw1 takes its share of each new I packet at once and bw0 of each new Q packet. This leaves an I/Q gain error of about (L1 - L0)/2 at a code, with L1 and L0 the losses per share of the two bits (about 0.5% at code 10), which the image benches of the codes include. In stages 2 to 4 the gm-cells deliver in every phase, so there I and Q lose alike.

| code | dumps | loss per share | widening |
|---|---|---|---|
| 00 | none | 0 | 0 |
| 01 | bw0 (about 35 fF), ph2 and ph4 | 0.53% | 3.5% |
| 10 | bw1 (about 57 fF), ph1 and ph3 | 1.07% | 7.1% |
| 11 | both | 1.57% | 10.6% |

The loss and widening are for stage 2 in the pole and pole_codes benches at tt (extracted sampler, circuits of cc7a950), with the loss taken from the radius against code 00. Wide static bit gates take most of the dump resistance, so the share switches on the phase lines stay at 8 um (bw1) and 5 um (bw0) and every share settles within a fifth of the phase at ss_cold (see the note on ss_cold dump settling). While a bit is set its bit gates add to the history capacitance, which narrows the band a little and takes back about 3% of the widening of code 11.

The sign-off runs the pole bench at every code and the image bench at code 11 on the nominal sample at every corner (see Results). The pole_codes bench takes the widening of each code against a code-00 radius derived from the other codes (r01 r10 / r11), not against a fit of code 00. In the CI run at bc84626 code 11 widened stages 2 and 3 by 10.5 and 11.4% at tt, 10.4 and 11.3% at ss_cold and 10.6 and 11.5% at ff_hot, and stage 1 by 11.2, 11.5 and 10.9%.

| block | file | function |
|---|---|---|
| lnta | `ip/lnta.spice` | complementary common-gate input with crossed gates, split-gate gm-stage with cascodes on a reference that tracks load and temperature, start-up bypass, chip bias master |
| clkgen | `ip/clkgen.spice` | divide-by-two of the 1.6 GHz clock into four non-overlapping 25% phases |
| sampler | `ip/sampler.spice` | eight-switch mixer and CS-BPF stage 1 with its common-mode inverters |
| csbpf | `ip/csbpf.spice` | CS-BPF stages 2 to 4 |
| gmbias | `ip/gmbias.spice` | one bias and start-up block for the six gm-cells: tail, gate and cascode bias lines from ibias, gate-line boost, start signals released once the lines carry their currents |
| gmcell | `ip/gmcell.spice` | inverter gm-cell between tail current sources, with cascodes, gate bypass switches and output common-mode inverters |
| iniphase | `ip/iniphase.spice` | top level |

## Layout

The sampler is drawn by `layout/sampler.tcl`, one Magic script that paints the kit's layers with explicit placement and wires, and `make layout` runs it. `make signoff` builds the layout first, because the GDS is never committed. The picture below is drawn from the GDS by `layout/render.py`.

![sampler layout](doc/sampler-layout.png)

All switches stand in one row with their diffusion tops lined up. Drains and sources rise on m1 to m2 buses above the row, and gates fall on m1 to buses below it. The four phase buses are 1.6 um of m4 between m4 vss shields, about 3.8 ohm end to end, and their ports sit at the middle of the phase switches, so each bus is fed at its middle; the other gate buses are m2. From the left the row holds the dump switches under their capacitors, the common-mode inverters, the rotation switches under the CR array and the mixer. Rotation and mixer switches are grouped by history node between substrate taps, and the LNTA node sits on the inner drains of every mixer switch. CH and CR are 4 x 4 unit arrays in a Latin square, so every row and column holds each capacitor once and all four share one centroid, inside a ring of dummies whose top plates are shorted to vss. Each phase drives two mixer switches, four rotation switches, four dump shares and two dump resets, and the four phase buses and their stubs have the same length and width.

| item | size |
|---|---|
| CH unit | 22.2 um square, four per CH (4.01 pF) |
| CR unit | 4.65 um square, four per CR (about 187 fF) |
| mixer switch | four fingers of 8 um |
| rotation switch | two fingers of 14 um |
| cell | 331.6 x 201.3 um, 66,741 um2 (bounding box of the GDS built in the CI run at eaeb7c3) |

The sizes are constants at the top of the script, and the unit sizes of CH and CR in `ip/sampler.spice` must follow them. The schematic lists every capacitor unit and carries no wire loads, since the extraction now gives them.

`signoff run signoff/sampler.toml` in the `.ci/run` at commit eaeb7c3 passed DRC (Magic and KLayout), LVS, extraction (capacitance only), its planted LVS fault and the stage-1 row, with a cell area of 66,741 um2. The extracted wiring per net below is from the run at commit c5785aa (1239 fF in all), before the dump path was resized. The resized dumps carry about 9 fF of wiring each (see the note on sampler dump wiring), and the whole cell about 1326 fF.

| nets | wiring |
|---|---|
| history nodes ip, qp, in, qn | 209 to 214 fF |
| rotating nodes of CR | 60 to 62 fF |
| mixer nodes inp, inn | 31 fF |
| phases ph1 to ph4 | 51.2 to 51.4 fF |
| dump nodes | 9 to 19 fF |

The rotating and mixer nodes carry about 55 fF and 20 fF more than the wire loads that the schematic used to estimate, and their charge rotates with CR, so the first extraction put stage 1 at 47 MHz. On the mixer nodes most of it is drain-to-source coupling inside the fingered switches, and on the rotating nodes the CR tracks and buses give most of it. The CR units were cut from 5.21 to 4.6 um (see the note on sampler wiring), and to 4.65 um when the dump path was resized. The stage1 bench on the extracted sampler, driven by the LNTA and the clock generator of the design, fits 40.46 MHz at tt, 40.19 MHz at ss_cold and 41.21 MHz at ff_hot (`.ci/run` at eaeb7c3), and every bench of `signoff/iniphase.toml` simulates the extracted sampler in the chain. The phase buses moved to m4 after the extraction in the table, which gave each phase line about 9 fF more wiring, 59.0 to 59.8 fF in the extraction of the stage1 runs on the circuits of ac4fcea (see the note on the phase buses of the drawn sampler).

## Benches

The benches are plain ngspice decks in `benches/`. The source is a 50 ohm generator behind an ideal 1:2 balun, written as its Thevenin equivalent, with 100 pF DC blocks. The clock comes through 50 ohm with 40 ps edges, every output carries 100 fF (the pole bench also runs with none), and en is low through the operating point. Tone figures use a coherent window of four IF periods (100 ns) after 50 ns of settling. The image benches of codes 01, 10 and 11 stop at 86 ns and use one IF period after 61 ns, to save CI time. On one 151 ns run at code 11 (tt) the short window read 26.34 dB against 26.31 dB for the full one. The measurements are Python modules in `measure/`, with their tests in `tests/`.

| bench | what it does | figures |
|---|---|---|
| chain | whole chain, 760 MHz at -50 dBm available, bw 00 | quadrature error, gain to the differential I output, return loss, power |
| image | 760 MHz then 840 MHz on one mismatch sample, clkp duty 50.5% | image rejection on the differential I output, stage-1 common mode over the window |
| pole | one charge impulse into each stage in place, node voltages sampled at the end of each phase, with 100 fF and with nothing on each output | signed centre and radius of each stage |
| clock | clock generator driving the real sampler and csbpf switches, en edge at eight positions in one clock period | start count per position, least and largest gap, and per phase the width, gap to the next phase, top level, time above 90% of the supply and 10-90% rise and fall times, line capacitance, power |
| clock_equal | the same, started with equal latch rails and en high | start count |
| pole_codes | the pole bench at codes 01, 10 and 11 in turn | centre, radius and widening of each stage at each code |
| image_code01, image_code10, image_code11 | the image bench at one code, 86 ns per tone with a window of one IF period | image rejection at that code |
| startup | 20 ns supply ramp with en low, then en high | settling of the common mode of every stage, not of the output amplitude (see Start-up) |
| noise | command bench (`model/noise_bench.py`): .noise and .ac of the LNTA loaded by the sampler, and of the gm-cell and CS-BPF stages, folded from the odd LO harmonics, with the kT/C of every share; it stops with an error unless the source resistors give 4kT0R\|H\|^2 at 290 K within 1% | noise figure estimate, the LNTA alone, the share of every block, the source check |
| stage1 | the drawn sampler in its chain place (sampler configuration): driven by the LNTA and by the clock generator, whose phases carry stages 2 to 4 and the clock trunk as in the chain, loaded by the stage-2 gm-cells, one charge impulse | centre and radius of stage 1, least saturation margin of the sampler's common-mode inverters at the operating point (closed switches left out) |
| lnta, gmcell | the blocks alone | transconductance, input and output conductance, power and least saturation margin, for the LNTA its noise figure alone, and for the gm-cells with gmbias their start-up after a supply ramp and their input and output capacitance |

The gain is referred to the available source voltage, the voltage that the source delivers into a matched 100 ohm port.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| reversed_rotation | the CS-BPF rotation switches take Q+ and Q- in each other's place | row if_centre (pole bench) |
| swapped_phases | the decode of ph2 and ph4 take each other's latch outputs | row clock_equal_start (clock_equal bench, the shortest that sees the phase order) |
| cr_unit_wrong_node | one unit of the drawn CR array goes up to the bus of the next rotating capacitor (built with `make layout`) | LVS of the sampler configuration |

The fault that moves a figure of the model (a smaller LNTA load resistor against the noise bench) is not built yet. The IP has no logic, so it has no logic bench, flow or logic fault.

## Notes

Design failures met on the way, with their cause and fix, are in `doc/notes/`. The design review of the plan is in `doc/design_review.rst`.
