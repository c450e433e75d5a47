Design review
=============

The plan was reviewed before any circuit was drawn, and again later, by reading the requirements
and the plan alone. Each row below is a fault that the review could show with a concrete case.
The plan was changed for every row, and the last column names the bench, test or run that now
covers it, or says plainly that it is still open. Figures come from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A node loss of 0.5% per phase drops each stage from 7.5 to 7.1 dB of image rejection, so
       four stages give 28.5 dB. A gm-cell with 30 kohm of differential output resistance already
       loses 0.48% per phase, more at ff_hot.
     - high
     - Loss budget of 0.25% per phase at ff_hot, gm-cell net differential output resistance of
       100 kohm or more, LNTA 30 kohm or more, front-end I/Q error within 0.3% and 0.3 degrees.
     - The pole bench prints the radius of every stage at every corner (row filter_stability). The
       image bench runs four mismatch samples at ff_hot. The gm-cell bench prints its differential
       output resistance. In the CI run at eaeb7c3 the radii lie between 0.9231 and 0.9297 at the
       three corners and the four samples at ff_hot reject the image by 29.98 to 30.62 dB. At
       ff_hot the LNTA output resistance reads 31.2 kohm and the gm-cell differential output
       resistance 133.6 kohm (lnta and gmcell benches on the circuits of ac4fcea). Open: the
       gm-cell input networks cost about 0.35% per phase (see the notes), and the LNTA reads
       25.4 kohm at the crossed corner ff_low_supply (pending row crossed_lnta_rout_low_supply).
   * - 2
     - The mixer carries the LNTA output node from I+ to Q+ to I- to Q-, the rotation order of CR,
       so its capacitance acts as a second rotating capacitor and moves the stage-1 centre by
       8 MHz per 0.1 pF.
     - high
     - The mixer and stage 1 form one cell (sampler) with its own, smaller CR. The node loads of
       stages 2 to 4 are counted in place.
     - The pole bench fits all four stages in place, with the LNTA, gm-cells and clock generator
       attached, and prints each stage's signed centre and radius (row if_centre). The extracted
       sampler is not drawn yet.
   * - 3
     - Charge rotation keeps the common-mode charge, so nothing but the LNTA output held the
       stage-1 level, with a time constant of 86 ns or more and 100 mV of shift for a 0.5%
       n/p imbalance.
     - high
     - Common-mode inverters on the four stage-1 nodes, five units diode-connected and five
       cross-coupled per node (about 1 mS). The LNTA is a current output biased from ibias.
     - The startup bench prints the time for the stage-1 common mode to settle within 10 mV
       (project row startup_common_mode, 100 ns). The chain bench prints the stage-1 level. The
       image bench prints it on every mismatch sample, held within 50 mV of the nominal level of
       its corner (project rows stage1_cm_mismatch_tt, _ss_cold and _ff_hot).
   * - 4
     - The pfet half of a transmission gate barely conducts at VM at ss_cold, and sized
       transmission gates would take the IP to 53 mW.
     - high
     - nfet_01v8_lvt switches only, four phase lines, gap measured at the switch gates on the one
       polarity.
     - The clock bench drives the real sampler and three csbpf stages and prints each line's
       capacitance from charge per edge over swing (about 0.67 pF at tt). The chain bench prints
       power at tt (row power).
   * - 5
     - Four NAND2 on the latch outputs give exactly one phase high in every legal state, so
       all-low needs equal latch rails, a state that maps onto itself.
     - high
     - en resets the latches to a legal state and gates the decoded phases. Every bench
       holds en low through its operating point.
     - The clock bench sweeps the en edge over eight positions in one clock period and prints a
       start count for each (row clock_start) and the least latch swing one LO cycle after en.
   * - 6
     - A self-biased inverter gm follows the supply and loses about a third at ss_cold, which
       takes the conversion gain to 20 dB or below.
     - medium
     - gm-cell tails and LNTA biases mirrored from ibias, gain budgeted per corner.
     - The chain bench prints the gain at every corner (row conversion_gain). The lnta and gmcell
       block benches print their transconductance at every corner.
   * - 7
     - Sign-off reached 305 to 390 CPU minutes, past the CI limit on two cores.
     - high
     - 5 ps maximum step after one comparison with 2 ps, start-up and clock benches on the blocks
       they test, faults aimed at short benches, 200 CPU minutes in all.
     - The step comparison and the wall time of a whole sign-off run on 8 and on 2 cores are in
       the note on sign-off run time.
   * - 8
     - Thermal noise and kT/C grow with absolute temperature, and ngspice heats the source
       resistor too, so a 7.5 dB noise figure at 105 C reads 6.6 dB.
     - medium
     - Noise figure budgeted at ff_hot, source resistor held at 290 K, kT/C at the corner
       temperature.
     - The noise bench holds the source resistors at 290 K with dtemp and takes kT/C at the
       corner temperature. Its tests read a matched 3 dB pad at 3.01 dB at 290 K, 3.62 dB at
       105 C and 2.56 dB at -40 C, which is the closed form 1 + (L - 1) T/T0 (the plan's review
       quoted 2.9 dB at -40 C, which does not follow from it), and a noiseless gain block at 0 dB.
   * - 9
     - A reset in plain ngspice could draw a new mismatch sample for the image tone.
     - low
     - Both tones in one run, with alterparam and reset.
     - Covered by the sign-off's own promise that a run keeps its mismatch sample across
       alterparam and reset, which the sign-off states itself; the project row that compared the
       stage-1 offset of both runs read 0 on every sample, because en low joins the nodes at the
       operating point, and it was dropped (finding 21).

Second review
-------------

The second review worked four cases through the plan. Cases 10 and 11 held and were fixed in the
circuit and benches. Case 12 is covered by the noise bench. Case 13 held in a recorded run, and
its benches are built (row 23).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - en is asynchronous. Released just before the transparent I latch closes, it can leave both
       I rails low and both Q rails high, a static state with every phase off, in a window narrower
       than the 78 ps between the eight en positions.
     - high
     - A flip-flop retimes the release of en to the falling edge of clkp, so the first latch
       transition always gets a full half period. The hold-phase keepers are cross-coupled and
       slightly uneven, so that equal rails resolve.
     - The clock bench starts every en position from the locked state. The clock_equal bench starts
       with equal rails and en high (project row clock_equal_start, 10 LO cycles at most). Open:
       the fine sweep of the en edge in picosecond steps is not run.
   * - 11
     - The latches update on opposite clock edges, so clock duty sets the phase widths. At 52% duty
       the I and Q gains differ by 6% and the image budget is missed.
     - medium
     - The clkp/clkn duty range is specified as 49.5 to 50.5%, and the image bench runs at 50.5%.
     - The image bench (row image_rejection). The clock bench prints the phase widths at 50.5%
       duty (ph1 and ph3 are about 6 ps longer than ph2 and ph4 at tt).
   * - 12
     - The noise bench as planned leaves out noise folded from the odd LO harmonics and the
       sampler's common-mode inverters, so a 7.7 dB chain can read 6.8 dB.
     - medium
     - The noise estimate must add source and LNTA noise from .noise around 2.4, 4.0 and 5.6 GHz,
       weighted by the mixer's conversion gain there, and the sampler's common-mode inverters.
     - The noise bench reads the LNTA, loaded by the sampler, at every folding harmonic up to the
       15th and the node current noise of the sampler's common-mode inverters (row 26).
   * - 13
     - The bandwidth codes 01, 10 and 11 add loss per phase and can miss 25 dB, and no bench runs
       them.
     - medium
     - The dump capacitors load all four nodes at once, so the loss scales I and Q alike and adds
       no image of its own. The loss of code 11 is capped near 1.6% per phase pair (about 11% of
       widening), the bits are weighted 1 to 2, and bw1 and bw0 dump in alternate phase pairs.
     - The pole_codes bench fits every stage at codes 01, 10 and 11 (rows if_centre_codeNN and
       filter_stability_codeNN), and image_code11 runs code 11 on the nominal sample at every
       corner (row image_rejection_code11). `make codes` runs codes 01, 10 and 11 on four
       mismatch samples per corner and is not run in CI. Its run at 0888a0c holds every code on
       every sample at every corner, code 11 at 26.69 dB or more (see the note on bandwidth codes
       on mismatch samples).

Changes made while building
---------------------------

The first cut departs from the plan in the places below. Each was met as a failure in simulation
and is entered here in the same form. These changes have not had a review of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - With all phases low while en is low, every history node is on its own and the
       common-mode inverters cancel differentially, so mismatch set offsets of 100 to 250 mV
       between the nodes of a stage. At en the rotation removed them, the step decayed through the
       AC-coupled gm-cells for hundreds of ns, and image rejection with mismatch fell to 6.4 dB.
     - high
     - While en is low the clock generator holds all four phases high, so every stage starts
       balanced. The phase timing while running is unchanged.
     - The image bench on four mismatch samples per corner. The clock measurement requires every
       phase to be high for the half LO period before en.
   * - 15
     - With both gm-cell inverter gates at VM, the two tails have no headroom at 1.62 V and -40 C.
     - medium
     - Split gates, each coupled through MIM and biased through 400 kohm from a replica, with a
       start-up timer that bypasses the resistors after the supply ramp. The boost current is
       steered to a rail before the bypass ends, because cutting it, or steering it break before
       make, pulled the chip ibias line.
     - The startup bench (rows startup and startup_common_mode). The pole bench shows the input
       loss of the gm-cells in the stage radii.
   * - 16
     - Crossing the LNTA input pfet gate to the other input as well would add about 0.6 pF to each
       input, which already holds about 0.56 pF against the 0.4 pF budget.
     - low
     - Only the input nfet gate is crossed; the pfet gate is tied to vss. The input conductance is
       about 16 mS per side instead of 20 mS.
     - The chain bench (row return_loss). The lnta bench prints the input conductance and
       capacitance.
   * - 17
     - With 16 um rotation switches the charge sharing at ss_cold was left unfinished even with
       phases that reached the rail, and the pole bench fitted stages 2 to 4 at 32.7 to
       33.6 MHz. The same chain with ideal phase sources fitted 40.2 to 41.7 MHz.
     - high
     - Rotation switches of 28 um in two fingers, the rotating capacitor on the shared inner
       drain (44 um in csbpf since row 40). Each phase line carried about 0.67 pF.
     - The pole bench at every corner (rows if_centre and filter_stability).
   * - 18
     - A gap set by skewed drivers followed the rise to fall ratio and ranged from 2 ps at
       ff_hot to 83 ps at ss_cold, where the phases were 184 to 193 ps wide and peaked near
       1.5 V.
     - high
     - Low-Vt nfets in the divider and decode, predrivers interlocked with the predriver of the
       previous phase, phase drivers whose rise and fall times differ by at most 12 ps.
     - The clock bench prints the gap after each phase, its top level, the time above 90% of the
       supply and the 10-90% rise and fall times at every corner.

Review after the first cut
--------------------------

The plan was revised after the first cut and read again by a reviewer who had no part in it.
Its cases are entered here with the project's own numbers. Figures name the run that made
them, and come from the schematic except where the extracted sampler is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - The first-cut LNTA alone read 7.3 dB at tt and 9.1 dB at ff_hot, and the current of its
       pfet half went into the bottom resistor and never reached the output.
     - high
     - The nfet gm fingers take the top node and the pfet gm fingers the bottom node, so both
       halves reach the output. Larger input pair, 720 ohm top loads, and a 0.12 pF MIM from each
       crossed gate to the opposite top node against the Miller capacitance.
     - The noise bench at every corner (row noise_figure) and the lnta bench, which prints the
       LNTA alone and its largest contributors. After six recorded attempts (see the note on
       LNTA noise) the LNTA alone reads 4.73 dB at tt and 5.86 dB at ff_hot with 53.8 and
       43.8 mS, and the chain estimate reads 7.15 dB at ff_hot. The row stands in the pending
       list as out of reach, with that figure. Attempt 5 reached 6.68 dB by taking the signal
       off the pfet half and is not taken, and attempt 6 (crossed pfet gates) raised the noise.
   * - 20
     - At ff_hot the input pfets and pfet gm fingers were in triode, at ss_cold the replica
       current sources.
     - high
     - Four parallel bottom loads, standard-Vt pfet gm fingers with their own reference, and a
       lower drop across the nfet gm fingers.
     - The lnta bench prints the least vds - vdsat over all LNTA devices that carry current:
       +154 mV at tt, +40 mV at ss_cold and +21 mV at ff_hot since the replica sources got their
       own diode. Open: at the crossed corners the input pfet reads -44 mV at fs_hot (see the
       note on the input pfet in triode).
   * - 21
     - A 270 ps phase and an interlocked gap cannot both hold at ss_cold with skewed drivers.
     - high
     - Rows 17 and 18: low-Vt divider and decode, predrivers interlocked with the previous
       phase, balanced final drivers.
     - The clock bench prints width, top level, time above 90% of the supply, rise and fall and
       the gap after every phase at every corner (rows clock_start and clock_overlap). The gap
       is 16.0 ps at tt, 35.0 ps at ss_cold and 5.1 ps at ff_hot, and the clock starts within
       1.10, 1.23 and 1.05 LO cycles (clock bench with the extracted sampler, CI run at eaeb7c3).
   * - 22
     - Charge sharing left unfinished at ss_cold moves the centre out of band.
     - high
     - Rotation switches of 28 um in two fingers, which gave a sharing time constant of about
       34 ps at ss_cold against 186 ps above 90% of the supply, about 5.5 time constants. Row 40
       widened those of csbpf to 44 um for ss at 105 C.
     - The pole bench at every corner (rows if_centre and filter_stability).
   * - 23
     - A code 11 that widens the band by 30% cannot hold 25 dB.
     - high
     - The dump capacitors are capped near 11% of widening for code 11 (about 1.6% of loss per pair
       of phases), with the bits weighted 1 to 2.
     - The pole_codes bench at every corner (rows if_centre_code01 to filter_stability_code11) and
       the image_code11 bench, nominal, at every corner (row image_rejection_code11). Wide static
       bit gates let the dump shares settle within a fifth of the on-time at ss_cold (about 33 ps,
       see the note on ss_cold dump settling), and make codes holds every code on four samples at
       every corner.
   * - 24
     - Code-11 image runs with mismatch break the CI time.
     - high
     - CI runs the codes by the pole_codes bench and one nominal code-11 image run per corner. The
       mismatch runs of the codes are the make target codes.
     - The recorded time of the last CI run in the note on sign-off run time.
   * - 25
     - The mixer switches alone fill the Cx budget, and junction capacitance does not track MIM
       across the crossed corners.
     - medium
     - Mixer switches in four fingers with the LNTA node on the inner drains, LNTA output
       capacitance of 49 to 53 fF. Stage 1 is trimmed on the extracted sampler.
     - The stage1 bench of the sampler configuration, and the pole and stage1 benches at the
       crossed corners (make crossed, recorded in the crossed-corner results note).
   * - 26
     - Folding only from the 3rd, 5th and 7th harmonics reads about 0.2 dB low.
     - low
     - The noise bench reads the front end at every folding harmonic up to the 15th and adds the
       rest of the series in closed form.
     - The unit tests of the folding weights against 1/k^2, against a sampled 25% window and
       against the closed-form sum, in tests/test_noise.py.
   * - 27
     - The noise estimate shows that the back end (stage-1 common-mode inverters, kT/C and the
       gm-cell stages) adds about 2.4 times the source noise at ff_hot, because the LNTA gm and
       the gain of each gm-cell stage are low. A noiseless LNTA would still leave the chain near
       5.3 dB.
     - high
     - The share of the back end falls with the square of the LNTA gm, so the LNTA must hold its
       40 mS at ff_hot. Its gm-stage now runs from a reference that tracks the load and the
       temperature, and gives 42.6 mS at ff_hot, where the back end adds about 1.1 times the
       source noise.
     - The noise bench prints the share of every block at every corner. Open with row
       noise_figure.
   * - 28
     - The drawn sampler carries about 210 fF of wiring on each history node, 60 fF on each
       rotating node and 31 fF on each mixer node, and its first extraction put stage 1 at 47 MHz.
     - high
     - Small top-plate contacts, device tops in one line, shared bus levels, and CR units cut
       from 5.21 to 4.6 um.
     - The stage1 bench on the extracted sampler (sampler configuration, row if_centre) and the
       pole bench, which simulates the extracted sampler in the chain.

Review of the landed chain
--------------------------

The chain as landed before the shared gm-cell bias was reviewed with its netlists, benches, noise
analysis and a clean-clone sign-off run read. The rows below are the cases of that review that
the circuits answer. Figures come from the schematic blocks with the extracted sampler, from the
runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - csbpf carried 15 fF on each history node, 6 fF on each rotating node and 1 to 2 fF on each
       dump, where the drawn sampler with the same units and switches extracts 209 to 214, 60 to
       62 and about 9 fF. With the sampler's figures the pole bench fitted stages 2 to 4 at 43.9
       to 44.3 MHz at tt.
     - high
     - csbpf carries, net by net, the extraction of the sampler's layout script drawn without the
       mixer and the common-mode inverters (162 to 169 fF per history node, 61 to 62 fF per
       rotating node, the dumps with their couplings, 39 fF of phase bus per stage), and the top
       level 110 fF of clock trunk per phase line. CR went from 11.77 to 10.85 um, the dump
       plates to 1.9 and 2.25 um, and the phase drivers grew by 30% for the heavier lines (see
       the note on the extracted csbpf wiring).
     - The pole and pole_codes benches at every corner (rows if_centre, filter_stability and
       their code rows), image_code11 at every corner, the clock bench (rows clock_start and
       clock_overlap), and make codes on four mismatch samples. Open: at fs_cold stages 2 to 4
       stay below 38 MHz (pending row crossed_fs_cold_centre).
   * - 30
     - The gm-cell comments gave 47 and 62 kohm for cascode source resistors of 55.7 and
       73.6 kohm, and no bench printed a saturation margin. The run that was added showed the
       ibias unit of the pfet cascode replica 66.5 mV into triode at ss_cold and the pfet
       cascode 8.9 mV from triode at ff_low_supply, with the outputs 35 mV per side off VM.
     - high
     - A 90 um pfet cascode, both cascode sources moved, half-density sinks, and every resistor
       comment from the kit's rcon and rsheet. The replicas, gate-line boost and start-up of the
       six gm-cells are one shared block (gmbias) with decoupled lines, which takes the six
       cells from 378 to 218 transistors and releases the gates once the lines carry current.
     - The gmcell bench prints the least vds - vdsat of every current-carrying device of its
       held cells and of gmbias, with the outputs 35 mV per side off VM in both directions, at
       every corner (sat_margin_mv), and make crossed runs it at the seven crossed corners
       (see the note on gm-cell cascode headroom).
   * - 31
     - The LNTA replica used device widths in other width bins of the kit's models than the core
       fingers, a bottom resistor that was not the scaled core load, and a diode connection
       where the core drain follows its top load. The core current moved with the corner (about
       0.9 mA per side at fs_hot against 0.75 mA).
     - medium
     - A quarter replica of one core side (14 of the 56 nfet fingers, 5 of the 20 pfet fingers,
       four top-load units in series, one of the four bottom units), with its drain on its own
       top load and an OTA that sets ngate against a string of the same resistor carrying one gm
       finger copy (see the note on the LNTA core replica).
     - The lnta bench at every corner, which prints the least saturation margin, and at the
       crossed corners (make crossed). Open: the input pfet stays in triode at fs_hot (pending
       row crossed_lnta_triode).
   * - 32
     - The noise row was held out of reach after six attempts that bounded the input pair only,
       while the back end, whose share falls with the square of the LNTA gm, and the loading of
       the LNTA top node were left untried.
     - high
     - Attempt 7 (see the note on LNTA noise): removing the Miller-cancel capacitor lowered the
       crossed-gate gain and was not taken, 33% more gm-stage current met the noise but cost the
       output resistance and was not taken, and 1.15 kohm top loads were taken.
     - The noise bench at every corner (row noise_figure) and at the crossed corners (make
       crossed). Open: the hot crossed corners sf_hot, ff_low_supply and ff_hot_rc_high stay
       above 7 dB (pending row crossed_noise_hot).
   * - 33
     - In stage 1 the mixer adds I in ph1 and ph3 and Q in ph2 and ph4, so each dump bit takes
       the new I and Q packets in different phases, about (L1 - L0)/2 of I/Q gain error at a
       code, while the comments said that I and Q lose alike.
     - low
     - The sampler's comment and the README say what is true. No change to the circuit, because
       every code holds 25 dB with mismatch.
     - The image benches of codes 01, 10 and 11 (row image_rejection_code11 and make codes),
       which include the error.
   * - 34
     - With the LNTA core replica and the shared gm-cell bias merged, the stage-1 common mode
       settled 113.1 ns after the ramp at ss_cold and 134.5 ns at tt, against the project's
       100 ns (sign-off of the CI run at 6ef0f84, extracted sampler). The core top nodes creep for about 100 ns after the early phase, the nfet gm gates
       followed that creep once start fell, and the release of the bypass switches kicked the
       gm gates.
     - high
     - start is held until the creep is over (2.0 pF timer, three inverters), the crossed gates
       are released with early, every gm gate carries a half-size dummy of its bypass switch,
       and the replica reference copies a gm finger of its own (see the note on stage-1 start-up
       after the LNTA replica).
     - The startup bench at every corner (row startup_common_mode), and by hand at the seven
       crossed corners (see the note on crossed corners).
   * - 35
     - The project row image_same_sample checked that a run keeps its mismatch across alterparam
       and reset, which the sign-off states itself, and it read 0 on every sample because en low
       joins the nodes at the operating point.
     - low
     - The row and the offset figures of the image bench are gone, and row 9 names the sign-off's
       promise as its cover.
     - Nothing of the project's own; the sign-off states the promise.
   * - 36
     - The noise bench set its source resistors' dtemp from a parameter and never checked the
       source. Without the dtemp, 7.15 dB at ff_hot would have read about 6.25 dB and passed.
     - high
     - The front decks check, at every folding harmonic, that the two source resistors give
       4kT0R|H|^2/2 at 290 K within 1%, and the bench stops with an error otherwise (see the note
       on the source temperature of the noise bench).
     - The noise bench at every corner (row noise_figure), which prints source_check, and the
       unit tests on a pad and a balanced source, which read 378.15/290 and 233.15/290 when the
       source follows the corner and fail a missing source vector.
   * - 37
     - The stage1 bench drove the drawn sampler from pulses with 80 ps edges and 16 ps gaps, the
       clock generator's tt output, at every corner.
     - medium
     - The bench includes the clock generator and loads its phases as the chain does (stage 2 on
       the gm-cell outputs, stages 3 and 4 held at VM, 110 fF of trunk), see the note on the
       drive of the stage-1 row.
     - The stage1 bench at the three corners (sampler configuration, row if_centre): 40.56,
       40.28 and 41.23 MHz at tt, ss_cold and ff_hot with the met4 phase buses (CI run at 7b3b188),
       against 40.41, 40.47 and 40.72 MHz with the pulses. At the crossed corners it reads 38.52
       to 42.53 MHz (make crossed at eaeb7c3, pending row crossed_stage1_rc_low).
   * - 38
     - The phase buses were 0.34 um of met2 fed from the left end, about 47 ohm end to end and
       about 10 ps to the farthest mixer switch, which a capacitance-only extraction does not see.
     - medium
     - 1.6 um met4 buses between met4 vss shields, each gate stub on one common depth with a via
       stack, the four buses of one span and width and fed at the middle of the phase switches,
       about 3.8 ohm end to end (see the note on the phase buses of the drawn sampler).
     - Magic DRC and netgen LVS of the sampler configuration and its stage-1 row (row 37). Each
       phase line extracts 59.0 to 59.8 fF of wiring, against 49.8 to 50.0 fF before.
   * - 39
     - The clean-clone run took 58.8 minutes on 8 cores, about 400 core-minutes, with 15 image
       runs of about 16 minutes, three of them nominal runs that only the stretch row read. The
       documented machine has 2 cores.
     - high
     - The stretch image row is judged on the mismatch samples (lock), the six gm-cells share one
       bias block, the swapped_phases fault is aimed at the clock_equal bench, and the whole
       .ci/run is budgeted at 200 CPU minutes.
     - The recorded runs in the note on sign-off run time. At 7b3b188 the .ci/run took 28 min
       22 s and 196.5 CPU minutes on 8 cores, and 86 min 9 s and 164.9 CPU minutes on 2 cores
       (taskset -c 0,1), with equal figures. Open: the same work at d75229d took 34 min 51 s
       and 228.9 CPU minutes on 8 cores while the machine ran slower (pending row
       signoff_run_time).
   * - 40
     - At ss, 1.62 V and 105 C, 28 um rotation switches left 6.5% of each share, and stages 2 to
       4 fitted 35.8 to 36.6 MHz.
     - high
     - 44 um switches, CR of nine units, retrimmed.
     - make crossed, at ss_hot and every supply and temperature end.
   * - 41
     - Unloaded outputs put stage 4 at 42.25 MHz at ff_hot, because its nodes lack the gm-cell
       input of stages 2 and 3.
     - low
     - Smaller CR in stage 4.
     - Row if_centre_unloaded at every corner, and make crossed.
