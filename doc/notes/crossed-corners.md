# Crossed corners

`make crossed` runs the lnta, gmcell, clock, pole and noise benches of the chain and the stage1 bench of the sampler once at seven corners outside the sign-off, and writes every figure to the crossed-corner results note. The run of this note started at commit 241ccad (extracted sampler, every other block as schematic) and finished every bench at every corner. Its summary follows; later runs are in their own sections below, and the last one, at commit ac4fcea, is the current record.

| corner | process, supply, temperature, R and C | stage centres 1 to 4 (MHz) | stage1 bench (MHz) | noise estimate (dB) | LNTA gm (mS) | least LNTA saturation margin (mV) | clock gap (ps) |
|---|---|---|---|---|---|---|---|
| sf_cold | sf, 1.62 V, -40 C, typical | 38.98, 39.21, 39.26, 39.43 | 39.67 | 5.98 | 36.3 | 12.6 | 27.7 |
| sf_hot | sf, 1.98 V, 105 C, typical | 39.16, 39.07, 39.12, 39.45 | 39.52 | **8.97** | 30.4 | 56.5 | 11.2 |
| fs_cold | fs, 1.62 V, -40 C, typical | 40.92, **35.99, 36.36, 37.34** | 41.58 | 5.28 | 49.2 | 81.7 | 25.4 |
| fs_hot | fs, 1.98 V, 105 C, typical | 40.92, 40.35, 40.40, 40.85 | 41.28 | **8.42** | 36.3 | **-58.4** | 10.7 |
| ff_low_supply | ff, 1.62 V, 105 C, low | 41.20, 39.51, 39.56, 40.09 | 41.79 | **9.68** | 21.4 | 11.3 | 12.6 |
| ss_cold_rc_low | ss, 1.62 V, -40 C, low | 41.99, 40.20, 40.30, 40.50 | **42.97** | 6.32 | 30.9 | **-31.3** | 33.2 |
| ff_hot_rc_high | ff, 1.98 V, 105 C, high | 38.75, 39.37, 39.41, 39.78 | 38.93 | **8.76** | 36.6 | **-11.6** | 5.2 |

The clock starts within 1.03 to 1.21 LO cycles at every crossed corner, and every pole radius lies between 0.921 and 0.931. The gm-cells reach their operating point everywhere, with 1.25 to 1.63 mS; at sf_cold their threshold is 0.638 V and their output sits 36 mV above it.

## What fails

- At fs_cold stages 2 to 4 fit 36.0 to 37.3 MHz, below 38 MHz, while stage 1 holds 40.9 MHz. The rotation of stages 2 to 4 is 4.05 degrees per phase against the 4.5 degrees of 40 MHz, and the charge sharing of their rotating capacitors does not finish. This case stands in the pending list. What was traced is below.

### Tracing the fs_cold centres

We ran the pole deck of the crossed run at commit 241ccad by hand, with the stage-2 impulse moved to 5 ns and the rotating nodes of stage 2 saved. The differential voltage between the rotating capacitors cr0 and cr2 and the history nodes they share with in ph1 was read during the first phases after the impulse.

| run | left 100 ps after the rising edge | left 150 ps after | left 60 ps before the falling edge | sharing time constant |
|---|---|---|---|---|
| fs_cold | 46% | 17% | 2.5% | 40 to 49 ps |
| tt | 7% | 0.6% | 0.04% | about 20 ps |

- The phases at fs_cold rise in about 66 ps, because the pfets of the final drivers are slow, and fall in about 72 ps. They are above 1.2 V for 244 ps (264 ps at tt) and peak at 1.68 V.
- The 28 um rotation switches then share with a time constant about twice that of tt, and 2 to 3% of each share is left when the switch opens. How much of the 10% shortfall in rotation the unfinished share explains has not been computed.
- Stage 1 holds, because its own rotating capacitance (about 85 fF of MIM with Cx and the wiring) is less than two thirds of that of stages 2 to 4 and its mixer switches are 32 um.
- The same deck at fs with 1.8 V and 27 C fits 40.6 to 41.0 MHz for stages 2 to 4, so the case needs cold and the low supply as well as the fast nfets and slow pfets.
- With the stage 2 to 4 switches doubled to 56 um in a scratch copy, the same corner fits 47.1 to 47.5 MHz. The extra junction and overlap capacitance raises CR by more than the faster sharing gives back, so wider switches need CR retrimmed at every corner.

The mend is a faster rising phase edge at 1.62 V and -40 C (stronger pfets in the final drivers, at more clock power) or wider switches with a smaller CR MIM. Either changes the ss_cold and ff_hot centres of the locked corners, so it was left for the clock rework that the dump settling at ss_cold needs too.

The clock rework for the dump settling scaled the phase drivers by about 12% (46 um nfet, 190 um pfet). At fs_cold the pole bench then fits stages 2 to 4 at 35.9 to 37.4 MHz and stage 1 at 40.7 MHz (build/pole_v2_fs, extracted sampler, CR retrimmed), so the edges alone do not mend it.

- The history nodes of stages 2 to 4 sit at 0.753 V at fs_cold, against 0.697 V at ss_cold (pole bench). One 28 um rotation switch with its CR, in AC with the gate at the supply, shares with 59 ps at fs_cold, against 37 ps at ss_cold and 20 ps at tt (scratch bench, schematic). The node level, which the common-mode inverters of the gm-cells set, decides the sharing there more than the edge does.
- A trial with 240 um driver pfets lifted stages 2 to 4 only to 37.1 to 38.4 MHz (build/pole_p240_fs), while the least gap at ff_hot fell to 3.1 ps against the 5 ps of the clock budget and rise and fall there differed by 21 ps (build/clk_p240_ff, extracted sampler). It was not kept.
- A lower common mode for stages 2 to 4 at fs_cold, about 0.70 V as at ss_cold, would mend the corner, and it belongs to the gm-cell.

- The noise estimate misses 7 dB at every hot crossed corner, as it does at ff_hot, because the LNTA alone reads 6.5 to 7.6 dB there and the back end adds about twice the source noise. It stands with the noise_figure row.
- The LNTA bias replica leaves its saturation at three corners: the replica pfet (xrepp10) at fs_hot and ff_hot_rc_high, and the replica current source (xrepsrc20) at ss_cold_rc_low. These devices set ngate and carry no signal, but the block budget allows no device in triode. The replica of the third noise attempt has its own wide diode for this (see the note on LNTA noise), and it has not been run at the crossed corners.
- The LNTA gm falls to 21.4 mS at ff_low_supply and lies between 30.4 and 49.2 mS elsewhere, against 40 mS within 15% in the block budget. The chain gain there has not been run.
- Stage 1 moves by 3.2 MHz in the chain between ff_hot_rc_high (38.75 MHz) and ss_cold_rc_low (41.99 MHz), against the 3% that the plan allows between the crossed MIM and junction corners. The stage1 bench of the sampler alone, whose LNTA load differs from the chain, reads 42.97 MHz at ss_cold_rc_low, outside 38 to 42 MHz. Junction capacitance of the mixer and rotation switches does not follow the MIM, so Cx would have to shrink, or stage 1 be trimmed towards 39.5 MHz at tt, to hold both ends.

## With the fourth LNTA noise attempt

The LNTA of the fourth noise attempt was merged after the run above. Its lnta and noise benches were run again at the seven crossed corners (`signoff sim signoff/crossed/crossed_chain.toml lnta noise`, circuits of the fourth attempt before the merge, extracted sampler). The other benches were not run again.

| corner | noise estimate (dB) | LNTA alone (dB) | LNTA gm (mS) | return loss (dB) | least saturation margin (mV) |
|---|---|---|---|---|---|
| sf_cold | 4.97 | 4.24 | 45.4 | 31.1 | 25.0 (xipn) |
| sf_hot | **7.34** | 6.02 | 43.0 | 39.8 | 101.1 (xipn) |
| fs_cold | 4.39 | 3.74 | 60.0 | 20.9 | 94.7 (xgpcopycas3) |
| fs_hot | 6.90 | 5.60 | 49.5 | 29.5 | **-44.2** (xipn) |
| ff_low_supply | **7.67** | 6.28 | 32.5 | 24.1 | 25.3 (xgpcopycas3) |
| ss_cold_rc_low | 4.91 | 4.37 | 47.5 | 22.5 | 40.5 (xgncas3) |
| ff_hot_rc_high | **7.68** | 5.63 | 42.9 | 25.1 | **-0.2** (xrepsrc20) |

- The replica now keeps its saturation at fs_hot and ss_cold_rc_low, and misses it by 0.2 mV at ff_hot_rc_high.
- At fs_hot the input pfet (xipn) is 44 mV into triode. Why has not been traced.
- The gm holds 32.5 to 60.0 mS, and falls furthest at ff_low_supply.
- The noise estimate misses 7 dB at sf_hot, ff_low_supply and ff_hot_rc_high, by up to 0.68 dB.

## Run at commit 15a32c3

`make crossed` ran again at commit 15a32c3, whose circuits are those of the clean-clone CI run at f73dba7 (resized dump path and clock drivers, LNTA with the stronger bottom drive, start-up release of the LNTA and gm-cells, extracted sampler). The crossed-corner results note is generated by that run.

| corner | stage centres 1 to 4 (MHz) | stage1 bench (MHz) | noise estimate (dB) | LNTA gm (mS) | least LNTA saturation margin (mV) | clock gap (ps) | gm-cell start-up (ns) |
|---|---|---|---|---|---|---|---|
| sf_cold | 38.87, 39.41, 39.51, 39.62 | 39.56 | 4.86 | 47.0 | 38.6 | 27.9 | 114.8 |
| sf_hot | 39.09, 39.28, 39.35, 39.67 | 39.48 | **7.22** | 44.3 | 101.1 | 11.5 | 92.2 |
| fs_cold | 40.68, **35.90, 36.27, 37.37** | 41.36 | 4.30 | 61.5 | 119.8 | 24.5 | 113.4 |
| fs_hot | 40.81, 40.50, 40.57, 41.02 | 41.19 | 6.82 | 50.8 | **-44.2** | 10.4 | 89.5 |
| ff_low_supply | 41.10, 39.66, 39.73, 40.29 | 41.65 | **7.56** | **33.6** | 25.3 | 12.5 | **440.8** |
| ss_cold_rc_low | 41.86, 40.25, 40.37, 40.69 | **42.78** | 4.81 | 49.0 | 40.5 | 32.8 | 110.7 |
| ff_hot_rc_high | 38.69, 39.59, 39.65, 40.02 | 38.89 | **7.58** | 44.1 | **-0.2** | 5.2 | 110.7 |

The clock starts within 1.03 to 1.22 LO cycles everywhere, and every pole radius lies between 0.922 and 0.931. What fails:

- fs_cold: stages 2 to 4 at 35.9 to 37.4 MHz, traced above to the node level that the gm-cells set.
- The noise estimate misses 7 dB at sf_hot, ff_low_supply and ff_hot_rc_high, with the noise_figure row.
- The LNTA input pfet is 44 mV into triode at fs_hot and the replica source 0.2 mV at ff_hot_rc_high (see the note on the input pfet in triode), and the LNTA gm is 33.6 mS at ff_low_supply.
- The sampler alone fits 42.78 MHz at ss_cold_rc_low.
- New in this run: the gmcell testbench at ff_low_supply settles its output common mode 440.8 ns after the ramp, against 119.9 ns in the run at 241ccad. The gm-cell timer went from 0.9 to 0.6 pF so that the release is over before the stage-1 deadline at ss_cold (see the note on the gm-cell boost release). At ff, 1.62 V and 105 C that release comes before the gate bias lines have settled, and the gates then follow through their 490 kohm resistors. With 0.9 pF and everything else as in the design, the same testbench reads 114.7 ns there, and a less skewed lead inverter (421.9 ns) or the boost replicas left on the lines until start falls (460.7 ns) do not mend it (scratch copies, gmcell testbench at ff_low_supply). No single timer capacitor served both corners in our runs (0.7 pF already misses the stage-1 row at ss_cold by 0.5 ns), so the release must follow the settling of the bias lines rather than a fixed time. The chain startup testbench had not been run at ff_low_supply. The shared gm-cell bias block now releases the gates once its lines carry their currents. The gmcell testbench at ff_low_supply then settles in 89.9 ns (commit 332ef83), and the chain startup testbench there settles the stage-1 common mode in 62.6 ns and every stage in 79.1 ns (commit ad8d27b, see the note on the shared gm-cell bias).

## Run at commit de0cc77

`make crossed` ran again at commit de0cc77: stages 2 to 4 with the extracted wiring and the stronger phase drivers, the gm-cells on the shared bias block, the LNTA with its core replica, the top loads of attempt 7 and the start-up of the note on stage-1 start-up after the LNTA replica, and the extracted sampler. The crossed-corner results note is generated by that run. The chain startup testbench, which `make crossed` does not run, ran once at every crossed corner at the same commit (`signoff sim signoff/crossed/crossed_chain.toml startup --corner C`).

| corner | stage centres 1 to 4 (MHz) | stage1 bench (MHz) | noise estimate (dB) | LNTA gm (mS) | least LNTA saturation margin (mV) | least gm-cell saturation margin (mV) | clock gap (ps) | gm-cell start-up (ns) | chain stage-1 common mode (ns) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 38.91, 39.84, 39.98, 39.90 | 39.59 | 4.58 | 51.0 | 38.6 | 36.4 | 29.8 | 84.0 | 78.0 |
| sf_hot | 39.11, 39.70, 39.80, 40.09 | 39.49 | **7.10** | 45.3 | 101.1 | 73.3 | 13.2 | 70.3 | 79.4 |
| fs_cold | 40.94, **36.58, 36.96**, 38.09 | 41.37 | 4.23 | 61.1 | 119.8 | 84.1 | 25.5 | 80.4 | 87.8 |
| fs_hot | 40.88, 40.86, 40.94, 41.38 | 41.20 | 6.80 | 50.2 | **-41.8** | 89.2 | 11.9 | 95.8 | 79.4 |
| ff_low_supply | 41.17, 40.73, 40.81, 41.36 | 41.67 | **7.25** | **35.6** | 25.2 | 48.6 | 13.9 | 89.9 | 55.1 |
| ss_cold_rc_low | 41.93, 41.31, 41.45, 41.77 | **42.79** | 4.37 | 58.4 | 26.0 | 83.7 | 34.2 | 88.2 | 78.7 |
| ff_hot_rc_high | 38.72, 39.45, 39.51, 39.87 | 38.90 | **7.90** | 40.9 | 7.4 | 54.3 | 6.7 | 65.5 | 85.1 |

The clock starts within 1.04 to 1.22 LO cycles everywhere, every pole radius lies between 0.922 and 0.930, and the LNTA return loss is at least 16.95 dB (ff_hot_rc_high). What fails:

- fs_cold: stages 2 and 3 at 36.58 and 36.96 MHz, traced above to the node level that the gm-cells set. The extracted wiring of stages 2 to 4 and the stronger phase drivers moved them from 35.90 and 36.27 MHz, and stage 4 now holds 38.09 MHz.
- The noise estimate misses 7 dB at sf_hot, ff_low_supply and ff_hot_rc_high, while the locked corners hold it (6.88 dB at ff_hot, see the note on LNTA noise). At ff_hot_rc_high it rose from 7.58 dB, with stages 2 to 4 and their kT/C at 32.0% of the output noise against 27.0%.
- The LNTA input pfet is 41.8 mV into triode at fs_hot (see the note on the input pfet in triode). The replica source at ff_hot_rc_high now keeps 7.4 mV. The LNTA gm is 35.6 mS at ff_low_supply.
- The sampler alone fits 42.79 MHz at ss_cold_rc_low; in the chain stage 1 sits at 41.93 MHz there.

What holds that failed before: every gm-cell device keeps at least 36.4 mV of saturation margin with the output swing of the chain (sf_cold), the gmcell testbench settles in 65.5 to 95.8 ns after the ramp (440.8 ns at ff_low_supply at 15a32c3), and the chain stage-1 common mode settles within 100 ns at every crossed corner. At ff_low_supply it first read 112.3 ns with the new LNTA start-up and was mended with the dummies on the nfet gm gates. Each case that still fails stands in the pending list (crossed_fs_cold_centre, crossed_noise_hot, crossed_lnta_triode, crossed_lnta_gm_low_supply, crossed_stage1_rc_low).

## Run at commit ac4fcea

`make crossed` ran again at commit ac4fcea, with the sampler's phase buses on met4 and the stage1 bench driven by the clock generator. The crossed-corner results note is generated by that run. The lnta and gmcell benches do not include the sampler, and they print what they printed at de0cc77.

| corner | stage centres 1 to 4 (MHz) | stage1 bench (MHz) | noise estimate (dB) | clock gap (ps) |
|---|---|---|---|---|
| sf_cold | 38.90, 39.84, 39.99, 39.88 | 39.43 | 4.58 | 29.8 |
| sf_hot | 39.10, 39.70, 39.80, 40.08 | 39.66 | **7.10** | 13.1 |
| fs_cold | 40.91, **36.52, 36.90**, 38.01 | 41.61 | 4.23 | 25.3 |
| fs_hot | 40.87, 40.86, 40.94, 41.36 | 41.53 | 6.80 | 11.8 |
| ff_low_supply | 41.16, 40.72, 40.81, 41.34 | 41.78 | **7.25** | 13.8 |
| ss_cold_rc_low | 41.91, 41.29, 41.43, 41.71 | **42.57** | 4.37 | 34.1 |
| ff_hot_rc_high | 38.71, 39.44, 39.51, 39.86 | 39.28 | **7.90** | 6.6 |

The chain benches moved by at most 0.06 MHz and 0.01 dB. The stage1 bench now sees the phases of each corner, so it moved by up to 0.4 MHz (fs_cold and ff_hot_rc_high), and it still reads above 42 MHz at ss_cold_rc_low.

## Run at commit eaeb7c3

`make crossed` ran again at commit eaeb7c3, with 44 um rotation switches in csbpf, nine MIM units per rotating capacitor, smaller rotating capacitors in stage 4 and 61.15 um phase driver nfets (see the note on the CS-BPF centres at ss_hot and with unloaded outputs). It now covers ss_hot (ss, 1.62 V, 105 C, high R and C) with every crossed bench, and runs the pole bench with 100 fF and with nothing on each output. The crossed-corner results note is generated by that run. Centres in MHz, stages 1 to 4 with 100 fF, then stage 4 with none:

| corner | stage centres 1 to 4 | stage 4 unloaded | stage1 bench | noise estimate (dB) | clock gap (ps) |
|---|---|---|---|---|---|
| sf_cold | 38.87, 38.79, 38.92, 38.14 | 39.01 | 39.39 | 4.58 | 30.7 |
| sf_hot | 39.10, 38.77, 38.86, 38.50 | 39.37 | 39.66 | **7.11** | 11.6 |
| fs_cold | 40.50, 40.50, 40.74, 40.86 | 41.78 | 41.20 | 4.24 | 25.6 |
| fs_hot | 40.81, 40.66, 40.72, 40.47 | 41.37 | 41.45 | 6.82 | 10.3 |
| ff_low_supply | 41.07, 39.74, 39.80, 39.63 | 40.63 | 41.68 | **7.27** | 12.6 |
| ss_hot | 38.50, 39.33, 39.43, 39.36 | 40.15 | 38.52 | **9.14** | 29.7 |
| ss_cold_rc_low | 41.81, 41.23, 41.30, 40.87 | 41.89 | **42.53** | 4.37 | **35.2** |
| ff_hot_rc_high | 38.69, 39.31, 39.37, 39.04 | 39.83 | 39.26 | **7.94** | **4.98** |

The section "ends" of the results note holds the pole bench at the other crossings of the supply and temperature ends (tt at all four, ss at 1.98 V and both temperatures, ff at -40 C and both supplies). There every stage fits 38.46 to 40.51 MHz with 100 fF and 38.84 to 40.69 MHz with none, the lowest being stage 4 at ff, 1.98 V and -40 C.

- Every stage holds 38 to 42 MHz at every crossed corner with either load, fs_cold included, where stages 2 and 3 had fitted 36.52 and 36.90 MHz. The lowest centre is stage 4 at sf_cold with 100 fF (38.14 MHz), the highest stage 4 at ss_cold_rc_low with none (41.89 MHz).
- The noise estimate misses 7 dB at the four hot crossings, by most at ss_hot (9.14 dB). There the LNTA alone reads 6.12 dB with 26.2 mS of gm and 13.6 dB of return loss, so the stages after it, with their kT/C, give 43% of the output noise.
- At ss_hot the gmcell bench puts both cascodes about 30 mV into triode with the outputs 35 mV off VM, and reads 1.169 mS of gm. The other gm-cell figures hold.
- The heavier phase lines widen the spread of the clock gap. It is 35.2 ps at ss_cold_rc_low and 4.98 ps at ff_hot_rc_high, against the 35 and 5 ps of the clock budget.
- The sampler alone still fits 42.53 MHz at ss_cold_rc_low.

## Block budgets at the crossed corners

We read the record at commit eaeb7c3 (ac4fcea for the rows that did not move) against every block budget of the plan. These budgets are missed at a crossed corner, and each stands in the pending list:

| block | budget | missed at | figure |
|---|---|---|---|
| lnta | no device in triode | fs_hot | input pfet -41.8 mV (crossed_lnta_triode) |
| lnta | at least 40 mS per side | ff_low_supply, ss_hot | 35.6 and 26.2 mS (crossed_lnta_gm_low_supply) |
| lnta | noise figure alone at most 4.5 dB | sf_hot, fs_hot, ff_low_supply, ss_hot, ff_hot_rc_high | 5.76, 5.46, 5.90, 6.12, 5.65 dB (crossed_lnta_noise_hot) |
| lnta | output resistance at least 30 kohm | ff_low_supply | 25.4 kohm (crossed_lnta_rout_low_supply) |
| lnta | return loss at least 15 dB | ss_hot | 13.6 dB (crossed_lnta_return_loss_ss_hot) |
| gmcell | every device saturated with the chain's swing, gm 1.4 mS within 15% | ss_hot | cascodes -31.5 and about -30 mV, 1.169 mS (crossed_gmcell_ss_hot) |
| clkgen | gap from 5 ps at ff_hot to at most 35 ps at ss_cold | ss_cold_rc_low, ff_hot_rc_high | 35.2 and 4.98 ps (clock_gap_budget) |
| sampler | stage-1 centre within 3% between the crossed MIM and junction corners | ss_cold_rc_low, ff_hot_rc_high | 42.53 MHz against 40.19 at ss_cold, 39.26 MHz against 41.21 at ff_hot (.ci/run at eaeb7c3) (crossed_stage1_rc_low) |

Every other budget that the crossed benches print holds there. The LNTA keeps at least 16.95 dB of return loss outside ss_hot and at most 59.5 fF of output capacitance (ss_hot), the gm-cells, outside ss_hot, 1.20 to 1.58 mS and 36.4 mV of saturation margin, and at least 128 kohm of differential output resistance everywhere, and the clock generator keeps the rise and fall of every phase within 18.7 ps of each other (sf_cold). The output resistance of the LNTA is budgeted at ff_hot, and we hold ff_low_supply to it as well.

### Negative input capacitance

The lnta bench reads the input capacitance as the imaginary part of the port admittance over omega. It is negative at the cold crossings (-11 fF at fs_cold, -248 fF at ss_cold_rc_low) and at ss_cold (-141 fF), and positive elsewhere (+71 fF at tt, +674 fF at ff_hot). The input then looks slightly inductive, which the 50 ohm match tolerates (return loss 23.4 dB at ss_cold and 22.9 dB at ss_cold_rc_low).

The figure is the difference of two large terms. With the two Miller-cancel MIMs (crossed gate to opposite top node) taken out of a scratch copy, the input capacitance reads 1.40 to 1.57 pF at tt, ss_cold, ff_hot, fs_cold, ss_cold_rc_low and sf_cold, and the crossed gate swings at 0.69 to 0.75 of the input. With them in, the gate swings at 1.28 to 1.38 of the input and the top node lags the input by 40 to 63 degrees. The cancel term is then -1.58 to -1.65 pF at ss_cold, fs_cold and ss_cold_rc_low, -1.50 pF at tt and only -0.90 pF at ff_hot, so it overshoots at the cold corners, where the core has the most gain. The block budget bounds the return loss rather than the input capacitance, and the return loss holds. These runs used the lnta bench on scratch copies of the circuits of 6723c1a, with and without the cancel MIMs and with an extra print of the top-node and gate swings; the copies were not kept.
