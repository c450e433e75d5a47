# Sign-off run time and the transient step

The whole sign-off must stay within 200 CPU minutes. The image bench dominates it, because the locked image rows need four mismatch samples and one nominal run at each of three corners, fifteen runs of two 151 ns tones each.

## Maximum step

The plan was a 5 ps maximum step after one comparison against 2 ps. We ran the chain bench at tt (schematic, same netlist, `signoff sim` with the step changed in a scratch copy of the deck) at four steps, and the image bench at tt at three. The runs shared the machine with up to four other ngspice runs, so the wall times are only a guide.

| maximum step | gain (dB) | quadrature error (deg) | return loss (dB) | power (mW) | chain wall time | image rejection (dB) | image wall time |
|---|---|---|---|---|---|---|---|
| 2 ps | 28.547 | 0.0141 | 18.069 | 20.014 | 18 min 41 s | not run | |
| 5 ps | 28.548 | 0.0141 | 18.069 | 20.015 | 7 min 40 s | 30.261 | 12 min 32 s |
| 10 ps | 28.552 | 0.0141 | 18.069 | 20.02 | 5 min 2 s | 30.227 | 8 min 35 s |
| 20 ps | 28.654 | 0.0150 | 18.069 | 20.88 | 6 min 24 s | 29.671 | 9 min 56 s |

The 10 ps chain figures are from the run before the gm-cell boost current was steered instead of cut, which added 0.86 mW of supply current and nothing else (the later 10 ps run read 28.552 dB, 0.0141 deg, 18.069 dB and 20.876 mW). From 5 to 10 ps every figure moves by less than 0.005 dB, and image rejection by 0.03 dB. At 20 ps the gain moves by 0.1 dB, image rejection by 0.6 dB, and the run gets no faster, because the clock edges and not the step limit set most time points there. The chain, image and pole benches therefore use a 10 ps maximum step. The start-up bench uses 10 ps as well, and the clock benches keep 5 ps because their figures are edge times.

## Whole sign-off

Each whole `signoff run signoff/iniphase.toml` runs 30 simulations: 15 image runs, three each of chain, pole, clock, clock_equal and startup, and none of the block benches, which no row reads yet.

| run | commit | cores | wall time | CPU time |
|---|---|---|---|---|
| `signoff run`, alone on the machine | 87d5622 | 8 | 23 min 16 s | 156 min (user) |
| `.ci/run` in a clean clone, with the venv set-up and the tests | ba1d900 | 6 (`taskset -c 2-7`, beside the 2-core run) | 27 min 26 s | |
| `.ci/run` in a clean clone | 5b833eb | 6 (`taskset -c 2-7`, beside the 2-core run) | 36 min 10 s | |
| `signoff run` in a clean clone | ba1d900 | 2 (`taskset -c 0,1`) | 78 min 48 s | |
| `.ci/run` in a clean clone, venv made by make | d2ba7c2 | 6 (`taskset -c 2-7`, beside the 2-core run for its first 6 minutes) | 31 min 49 s | |

In the circuits the commits differ only in the sizes of the divider keeper (87d5622 against the others). The 2-core run shared the machine with 6-core runs for most of its time, so its wall time is on the high side. Every run printed the same figures. The CPU time stays within the 200 minutes of the budget, and the 2-core run within 100 minutes.

## Bandwidth code benches

The bandwidth codes add two benches to the sign-off: pole_codes (three 58 ns runs, codes 01, 10 and 11) and image_code11 (two tones of 86 ns, one IF period of window), each once per corner with no mismatch samples. The image run of code 11 is shorter than the image bench because a wider band settles sooner. On one 151 ns run at code 11 (tt) the window of one IF period ending at 86 ns read 26.34 dB and the window of four IF periods ending at 151 ns read 26.31 dB.

We timed them with `signoff sim` on a machine shared with five to six other ngspice runs, where the plain pole bench took 4 min 31 s before the change and 4 min 40 s after it, against about 2 minutes in the 8-core sign-off above.

| bench | corner | CPU time, shared machine |
|---|---|---|
| pole_codes | tt | 11 min 42 s |
| pole_codes | ff_hot | 12 min 8 s |
| image_code11 | tt | 11 min 52 s |
| image_code11 (151 ns, earlier dump sizes) | tt | 19 min 47 s |

Scaled by the pole bench (about 0.44), the two benches should add about 10 CPU minutes per corner, about 31 over the three corners, which takes the sign-off from 156 to about 187 CPU minutes. That leaves little room for the noise bench, the model and the drawn sampler. No whole sign-off has been run with them yet.

## After the corner work

The clock rework, the 28 um rotation switches, the reworked LNTA and the extracted sampler made every transient slower. These single runs (`signoff sim`, circuits of commit 04e4fab, nominal) shared the 8-core machine with about ten other ngspice runs, so each had about 0.7 of a core:

| bench | corner | wall time |
|---|---|---|
| chain | tt, ss_cold, ff_hot | 15 min 0 s to 15 min 19 s |
| image | ss_cold, ff_hot | 27 min 43 s to 28 min 0 s |
| image_code11 | ss_cold | 17 min 35 s |
| pole | ss_cold, ff_hot | 7 min 50 s to 8 min 0 s |
| pole_codes | ss_cold | 16 min 37 s |
| startup | ss_cold | 19 min 9 s |
| clock | tt, ss_cold, ff_hot | 4 min 11 s to 5 min 42 s |
| clock_equal | tt, ss_cold, ff_hot | 38 to 45 s |
| noise | tt, ss_cold, ff_hot | about 20 s |

Scaled to a whole core, a whole sign-off (15 image runs, three each of the other benches, and the two faults of the chain, which rerun the pole and clock benches) comes to about 490 CPU minutes, about 65 to 70 minutes on 8 cores. That is an estimate, not a measured run, and it is more than twice the 200 CPU minutes and 30 minutes that the plan allows; the image runs alone take about 285 of the 490. A whole `signoff run signoff/iniphase.toml -j 6` at commit 04e4fab was stopped after 45 minutes, with its chain runs at about 30 minutes each and its first image runs at 43 minutes, because it shared the machine with the crossed-corner run and a design run. The bench time limits were raised so that no run of a full machine times out (image 90 minutes, chain, pole_codes, the code image benches and startup 60, pole and clock 40). Why each transient got slower has not been traced yet, and the CI time of the sign-off is open.

A `.ci/run` in a clean clone at commit ec1c6cb, with an empty HOME and the machine otherwise idle, ran its 96 tests and the sampler's layout build in about 2 minutes, then `signoff run signoff/iniphase.toml` with eight ngspice runs at a time. There the chain runs took 13 to 14 minutes each and the image runs 23 to 24 minutes each. This run was still going when the session that started it had to end, about 50 minutes into the sign-off, so its total time is not recorded. By then its image runs at all three corners had finished. From these run times the whole `.ci/run` should take about 80 to 90 minutes on 8 cores, within the 120 minutes that CI allows but far over its 30-minute aim.

The CI run of the landing at commit 241ccad, which has the same circuits and benches as ec1c6cb, passed in 4417 s (73.6 minutes) by the record of the issue tracker. That is the measured time of a whole `.ci/run`, about 2.5 times the 30-minute aim.

A profile of one 8 ns stretch of the pole deck at fs_cold (one ngspice run alone on the machine) took 14.6 s for 991 time points and 3653 iterations, about 4 ms an iteration, and its operating point another 15 s. The KLU solver ran it in the same time as the default sparse solver, so the time goes into device evaluation and not into the matrix. The netlists held about 835 transistors at that commit, of which the six gm-cells have 450 and the LNTA 133, many of them parallel fingers written one per line. The LNTA of the fourth noise attempt has 209, of which about 150 are parallel units of its bias and gm-stage. Writing parallel fingers as one instance (the kit scales mismatch with mult) would cut the evaluations by about a quarter to a third; it has not been done.

A `.ci/run` in a clean clone at commit c5785aa, with an empty HOME, took 3516 s (58.6 minutes) from the venv set-up to the printed pending list, with the LNTA of the fourth noise attempt. The machine's 8 cores were shared with the last three samples of `make mismatch` for its first 35 minutes. Its spec check of signoff/iniphase.toml took 3247 s and its faults 205 s. It ended with SIGNOFF OPEN for signoff/iniphase.toml (noise_figure, startup_common_mode and model_agreement open, every one in the pending list) and SIGNOFF PASS for signoff/sampler.toml, and exited 0.

A second `.ci/run` in a clean clone at commit 5b32dbc, with an empty HOME and the machine otherwise idle, took 2819 s (47.0 minutes) on 8 cores, of which 2579 s went to the spec check of signoff/iniphase.toml. It ended as the run at c5785aa did, with the same three open rows and figures, SIGNOFF PASS for signoff/sampler.toml, and exit 0.


## Parallel units

The gm-cell and the LNTA now write each group of parallel units as one instance, with m= to place the units in parallel and mult= so that the kit draws the mismatch of that many units. This takes each gm-cell from 75 to 59 transistors (four of them new, for the start-up release) and the LNTA from 209 to 103, so the chain holds about 710 transistors against about 910. The merged netlists print the same figures as the unit-by-unit ones: the lnta and noise benches at tt read 52.468 mS, 25.423 dB of return loss, 4.8465 dB of NF alone and 5.7525 dB of chain estimate both ways, and the gmcell bench at tt read 1.4277 mS, 208.5 kohm and 113.32 ns of start-up both ways (runs on scratch copies, the LNTA of commit 0ba97ed and the gm-cell of commit dc5def6). The mismatch samples draw new values, because one merged instance takes one draw where the units took one each.

A `.ci/run` in a clean clone at commit f73dba7, with an empty HOME and the machine otherwise idle, took 2224 s (37.1 minutes) on 8 cores, of which 1983 s went to the spec check of signoff/iniphase.toml and 175 s to its faults. Its image runs took about 10 minutes each at eight in parallel, against 23 to 24 minutes in the run at ec1c6cb. The circuits differ from those of the run at 5b32dbc by the merged units, the start-up release of the LNTA and gm-cells, the stronger bottom drive of the LNTA and the resized dump path with its larger clock drivers, so the saving is not from the merge alone. The run ended with SIGNOFF OPEN for signoff/iniphase.toml (noise_figure and model_agreement open, both in the pending list), SIGNOFF PASS for signoff/sampler.toml, and exit 0. It is still 7 minutes over the 30-minute aim.

## After stages 2 to 4, the gm-cell bias and the LNTA replica

A `.ci/run` in a clean clone at commit bc84626, with an empty HOME and the machine otherwise idle, took 1813 s (30.2 minutes) on 8 cores, of which 1584 s went to the spec check of signoff/iniphase.toml and 162 s to its faults. The clone stood in /tmp, where there is no lock beside it, so both lock checks read N/A there; every other check ran. The run ended with SIGNOFF OPEN for signoff/iniphase.toml (model_agreement open, in the pending list), SIGNOFF PASS for signoff/sampler.toml, and exit 0. It is 0.2 minutes over the 30-minute aim. The circuits differ from those of the run at f73dba7 by the extracted wiring of stages 2 to 4, the shared gm-cell bias (218 MOSFET instance lines in the six cells and their bias block, where the six cells had 378, see the note on the shared gm-cell bias) and the LNTA core replica. The run on 2 cores (taskset -c 0,1) has not been timed at this commit.

A second `.ci/run` in a clean clone at commit 1c7f35b (the circuits of bc84626; the commits between change documents and one test import), under /work so that the lock beside it was compared, ran with `taskset -c 0,1` and an empty HOME. It took 6243 s (104.1 minutes) on 2 cores, of which 5709 s went to the spec check of signoff/iniphase.toml and 459 s to its faults, and exited 0 with the same verdicts as the 8-core run and every figure equal to it; both lock checks passed. For its first 49 minutes the other six cores ran `make mismatch` (pinned to cores 2 to 7), so the figure may be a little pessimistic. It is within the 120 minutes of CI with 16 minutes to spare.

## Budget of 200 CPU minutes and the 2-core run

The whole `.ci/run` must stay within 200 CPU minutes, so that it also finishes on the 2 cores of the documented machine within 110 minutes. We timed it with `/usr/bin/time -v` around `.ci/run` in clean clones under /work, with an empty HOME, and count CPU time as user plus system time of the run and its children.

| run | commit | cores | wall time | CPU time |
|---|---|---|---|---|
| `.ci/run`, a few single-bench runs of ours sharing the machine at times | 6723c1a | 8 | 28 min 54 s | 188.5 min |
| `.ci/run`, machine otherwise idle | 7b3b188 | 8 | 28 min 22 s (1702 s) | 196.5 min |
| `.ci/run` with `taskset -c 0,1`, machine otherwise idle | 7b3b188 | 2 | 86 min 9 s (5170 s) | 164.9 min |
| `.ci/run`, machine otherwise idle | d75229d | 8 | 34 min 51 s (2091 s) | 228.9 min |

Every run exited 0 with SIGNOFF OPEN for signoff/iniphase.toml (model_agreement open, in the pending list) and SIGNOFF PASS for signoff/sampler.toml, and both lock checks passed. The runs at 7b3b188 and d75229d printed the same figures (their values files are equal); d75229d differs from 7b3b188 only in documents, tests and where the noise bench takes two constants from. On 2 cores the spec check of signoff/iniphase.toml took 4713 s and its faults 317 s. The same work took 32 CPU minutes less there than with eight runs at a time, because eight ngspice runs share the memory and cache of the machine. Between the two commits the stage1 bench gained the clock generator and three csbpf loads (41 s of sign-off against 21 s), the sampler's phase buses moved to met4, and the swapped_phases fault moved from the clock bench to the clock_equal bench, which took the faults of signoff/iniphase.toml from 188 s to 89 s. The spec check of signoff/iniphase.toml took 1532 s against 1488 s, and single runs differed by up to 12% between the two, so part of the 8 CPU minutes between them is the spread of the machine.

CPU time by bench in the run at 7b3b188, taken as the wall time of each ngspice run with eight at a time:

| bench | runs | CPU time |
|---|---|---|
| image | 12 (four samples at three corners) | 108.8 min |
| startup | 3 | 17.5 min |
| image_code11 | 3 | 15.5 min |
| chain | 3 | 14.6 min |
| pole_codes | 3 | 14.2 min |
| clock | 3 | 7.7 min |
| pole | 3 | 5.8 min |
| clock_equal | 3 | 1.2 min |

The faults, the noise bench, the sampler configuration, the unit tests and the layout take the other 11 minutes. Every transient is as long as its window or its limit needs: the tone benches read four IF periods after 50 ns, by which the wanted output of the filters is within 0.1% of its final amplitude (0.35% after 40 ns, in windows of 25 ns on an image run at tt at 6723c1a), the startup bench must run 200 ns past the ramp and 10 ns more to judge its row, and the clock bench 12 LO cycles past each en edge. We found no further cut that keeps every row, sample, corner and window.

The run at d75229d did the same work as the 8-core run at 7b3b188, yet most ngspice runs took longer (the image runs by 3 to 23%, the chain runs by 23 to 43%, while a few short runs did not), so the machine itself ran slower then, and that run missed both the 200 CPU minutes and the 30-minute aim. The budget therefore has no margin for the spread of this machine, and it stands in the pending list.

The model's transistor runs may therefore cost about 3 CPU minutes by the 8-core count at 7b3b188, and nothing by the run at d75229d. That holds short block runs (the lnta and gmcell benches take seconds, the stage1 bench about 45 s per corner) but not one more chain transient, which takes 5 to 9 minutes at a corner. The 2-core run has 24 minutes left before its 110, so there the CPU count and not the wall time binds.

## With the unloaded pole row

The project row if_centre_unloaded adds three pole runs, one per corner, with nothing on the outputs. A `.ci/run` in a clean clone at eaeb7c3, with an empty HOME and 8 cores, exited 0 in 45 min 35 s and 319.2 CPU minutes (user and system, /usr/bin/time). One chain run of ours shared the machine for its first 7 minutes and two image runs for its last 3. Each ngspice run took 40 to 60% longer than at 7b3b188:

| bench | runs | wall time of one run, eight at a time |
|---|---|---|
| image | 12 | 817 to 907 s |
| startup | 3 | 540 to 564 s |
| image_code11 | 3 | 451 to 482 s |
| chain | 3 | 466 to 470 s |
| pole_codes | 3 | 363 to 427 s |
| clock | 3 | 250 to 303 s |
| pole | 6 | 180 to 214 s |
| clock_equal | 3 | 39 to 45 s |

The circuits did not make the runs slower. On the same day one pole_codes run at tt, beside up to four other ngspice runs on the 8 cores, took 372 s on the circuits of b851c45 and 365 s on those of eaeb7c3. A pole run at tt took 148 s in the same conditions, against about 116 s each with eight at a time at 7b3b188. The machine ran slower than on the days of the earlier records, so at its speed that day the 2-core run would not finish within the 120 minutes of CI. The 2-core run was not made at eaeb7c3, and the run time stays in the pending list.

A second `.ci/run` in a clean clone at 743b01e, which differs from eaeb7c3 only in documents and the pending list, ran with the machine otherwise idle. It exited 0 in 42 min 45 s and 294.3 CPU minutes, with the same verdicts and a values file equal to that of the run at eaeb7c3.
