# LNTA noise figure

The LNTA alone must reach 4.5 dB at ff_hot with the source at 290 K, so that the chain stays near 6 dB. The block bench prints the figure from a .noise run at 760 MHz with the outputs held as in the chain, and leaves the hold's own noise out.

## What was seen

The first cut read 7.3 dB at tt and 9.1 dB at ff_hot. At tt the input nfets gave 34% of the output noise, the source 18.5%, the nfet gm fingers 17% and the 400 ohm top loads 15%. The pfet half carried about a fifth of the input current, and all of its drain current went into its 400 ohm bottom load.

## Cause

- The top loads were small, so the gain from the input to the gm-stage gates was only about 4.5 and the gm-stage and the loads were referred to the input with little gain ahead of them.
- The input was under-matched (16 mS against 20 mS), which raises the share of the input nfets.
- The pfet drain current reached no gm device.
- The kit's lvt nfet has a channel noise factor near 1.7 (referred to gm) at the bias of the input pair. With crossed gates the input pair alone then costs about 0.85 of excess noise factor at tt, about 2.7 dB, before any load.

## Fix

- The input pair runs at 0.75 mA per side (nfet 60 um, pfet 100 um), so the input conductance is 22.5 mS at tt.
- The top loads are 720 ohm. The gain from the port to the top node is about 10.7 at tt.
- The nfet gm fingers take the top node and the pfet gm fingers take the bottom node, so both drain currents reach the output. The bottom node has a gain of only 0.45, because its load must stay near 100 ohm to keep the input pfet saturated at ff_hot, so the pfet half adds only a few percent of the output current.
- The nfet gm gates are coupled through 0.6 pF instead of 0.3 pF, which raised the gm at tt by about 17%.

The start-up fixes (see the note on LNTA start-up) cost about 0.2 dB. The noise figure of the LNTA alone is now as follows (lnta testbench, schematic, shares of the output noise).

| corner | NF | source | input nfets | nfet gm fingers | top loads |
|---|---|---|---|---|---|
| tt | 5.7 dB | 26% | 38% | 10% | 9% |
| ss_cold | 4.8 dB | 33% | 37% | 8% | 9% |
| ff_hot | 7.3 dB | 18% | 36% | 15% | 8% |

## What is left

The 4.5 dB at ff_hot is not reached. Device noise scales with absolute temperature while the source stays at 290 K, so ff_hot costs about 1.3 times the excess noise of tt, and the gm falls there (see the note on the LNTA gm spread), which raises the share of the gm-stage. The input-pair floor alone is then about 3.5 dB at ff_hot.

The noise-cancelling core of the reference thesis (Madadi, "Fully Integrated SAW-Less Discrete-Time Superheterodyne Receiver", section 3.1.4) gives NF = 1 + γ/(4(1+A)) + 2γ/(gm,tot RS), where gm,tot is the gain from the input voltage to the output current of one side, the quantity our testbench prints as gm. Its input pair and the first follower devices cancel, the second term is the one core device left (about 0.25 γ at A = 1) and the third is the whole gm-stage. An earlier version of this note set that third term against our input pair alone and called the thesis core worse. Like for like, at our 46.7 mS and γ near 2 at ff_hot, the thesis core would give an excess noise factor of about 0.25 + 1.7 = 1.95, against 2.69 for our LNTA alone (5.67 dB, attempt 7 below), of which the input nfets are 1.65. The core that cancels would therefore be about 0.7 of noise factor better at the same gm, and the back end, which falls with gm,tot squared, would be the same for both. Its price is the gm-stage, which must deliver gm,tot itself with no voltage gain ahead of it (the thesis runs 5 mA there against 1.5 mA in the core), so a few mA per side more than our gm-stage.

## Recorded attempts on the noise row

The whole-chain estimate (noise bench) is the figure that the noise_figure row judges. Each attempt below is a change of the LNTA measured with the noise bench at the three corners, on the schematic.

| attempt | LNTA | chain tt | chain ss_cold | chain ff_hot | LNTA alone, ff_hot |
|---|---|---|---|---|---|
| first cut | 27 mS per side at tt, 18 mS at ff_hot | 9.18 dB | 7.62 dB | 11.93 dB | 9.26 dB |
| 1 | both halves to the gm-stage, 720 ohm top loads (this note) | 6.90 dB | 5.74 dB | 9.13 dB | 7.30 dB |
| 2 | as 1 with a 140 um input nfet, 2.1 pF crossing capacitors, about 0.22 pF against the Miller capacitance, the nfet gm gates coupled through 1.0 pF, and the replica sources on their own short diode from ibias | 6.35 dB | 5.71 dB | 8.00 dB | 6.33 dB |
| 3 | as 2 with ten short (L=0.15) nfet gm fingers fed by a tracking reference, 830 ohm top loads, a 0.18 pF Miller-cancel MIM and the bottom node kept (extracted sampler) | 6.04 dB | 5.20 dB | 7.64 dB | 6.24 dB |
| 4 | as 3 with 6.3 kohm nfet gm gate resistors, made possible by a start-up bypass of the top loads and gate resistors (extracted sampler) | 5.75 dB | 4.97 dB | 7.26 dB | 5.98 dB |
| 5 (not taken) | as 4 with the input pfet gate bootstrapped to its own source and its drain on vss, no bottom node (extracted sampler) | 5.18 dB | 4.41 dB | 6.68 dB | 5.43 dB |
| 6 (not taken) | as 4 with the input pfet gates crossed to the opposite input through 2.1 pF, the pfet gm gates coupled through 2.1 pF, W=25 L=0.35 pfet gm fingers and a 0.31 pF Miller-cancel MIM (extracted sampler) | 6.32 dB | 5.68 dB | 7.62 dB | 6.46 dB |
| 6, bottom drive only | as 4 with the pfet gm gates coupled through 2.1 pF and W=25 L=0.35 pfet gm fingers, input pfet gates on vss (extracted sampler) | 5.64 dB | 4.86 dB | 7.13 dB | 5.86 dB |

Attempt 2 holds 35.2 to 44.2 mS per side over the corners, 17.2 dB of return loss or more, no device in triode (least margin 6.9 mV at ff_hot) and 5.7 mW at tt, and gives 33.15 dB of conversion gain at tt. It is not in the design yet, because it slows the stage-1 common mode at ss_cold from about 130 ns to 151 ns (the row allows 100 ns), and because no whole sign-off run has been made with it. At ff_hot the LNTA then adds 3.6 times the source noise and the back end 1.7 times, where 7 dB allows 4.0 in all. A single-device .noise run at 0.9 mA and 105 C gives the input nfet a channel noise factor of about 1.8 to 2.2, which alone sets a floor of about 3.4 to 3.8 dB for the input pair at ff_hot. The row stays open after two attempts. The third must either raise the LNTA gm well above 40 mS per side at ff_hot or lower the back end (stage-1 common-mode inverters, gm-cell noise).

With the extracted sampler in place of its schematic, attempt 1 reads 6.98 dB at tt, 5.81 dB at ss_cold and 9.23 dB at ff_hot (noise bench, circuits as at commit 04e4fab).

Attempt 3 rebuilds attempt 2 and changes the gm-stage. Its gm fingers are W=6, L=0.15 instead of L=0.3, which halves their gate capacitance on the top node for the same gm, and their current comes from a tracking reference (see the note on LNTA gm spread), so the finger gm holds over the corners. The top loads are 830 ohm and the Miller-cancel MIM is 0.18 pF, which brings the input capacitance to -0.19, -0.50 and +0.45 pF (tt, ss_cold, ff_hot). The replica sources have their own wide diode, which leaves them 25 mV of saturation margin at ss_cold. The LNTA gives 49.6, 43.4 and 39.9 mS per side, 23 dB of return loss or more, 5.0 mW at tt and no device in triode (least margin 21 mV at ff_hot, lnta testbench, run build/w02). The chain estimate with the extracted sampler reads 6.04, 5.20 and 7.64 dB (noise bench, run build/n_w02), and the stage-1 centre stays at 39.9, 39.6 and 40.5 MHz (pole bench, runs build/pole_w02_tt and build/pole_w02).

The attempt misses its aim. At ff_hot the input nfets still give 1.7 times the source noise in the LNTA alone, close to the floor of the input pair, and the back end adds about 1.4 times. Start-up got slower as well: the stage-1 common mode settles in 100.4 ns at tt and 148.6 ns at ss_cold (startup bench, run build/st_w02), against 88.4 and 131.5 ns before, about as attempt 2 did, so we think the 2.1 pF crossing capacitors are the cause.

A variant with 6.3 kohm nfet gm gate resistors instead of 2.7 kohm loads the gm gates less and read 5.71, 4.92 and 7.21 dB (noise bench, run build/n_final, gm 53.4, 46.1 and 43.2 mS). It settled in 113 ns at tt and 167 ns at ss_cold, and at ss_cold its levels ended 118 mV from the operating point, which fails the no-latch row (run build/st_final), so it is not taken. A noise figure of 7 dB at ff_hot now needs both the start-up of the larger crossing capacitors mended and about 0.3 dB more from the gm-stage gate network or the back end.

Attempt 4 keeps the core and gm-stage of attempt 3, takes the 6.3 kohm nfet gm gate resistors and adds the start-up timer and bypass switches described in the note on LNTA start-up. The LNTA gives 52.5, 45.1 and 42.6 mS per side, 23 dB of return loss or more, NF alone of 4.85, 4.07 and 5.98 dB, 5.7 mW at tt and no device in triode (least margin 21 mV at ff_hot, lnta testbench, run build/l_b5). The switch junctions on the top nodes and gates cost 0.02 to 0.03 dB of NF alone and 1 to 2% of gm against attempt 3 (run build/l_b4, with the 2.7 kohm resistors). The chain estimate with the extracted sampler reads 5.75, 4.97 and 7.26 dB (noise bench, run build/n_b5), so the row still misses at ff_hot by 0.26 dB. The stage-1 centre stays at 39.9, 39.6 and 40.5 MHz (pole bench, run build/pole_b5).

Attempt 4 is the LNTA of the design. The clean-clone CI run at commit c5785aa read the same chain estimate (5.75, 4.97 and 7.26 dB), so the noise row stands in the pending list as out of reach after four recorded attempts, at 7.26 dB. The next lever is the pfet gm fingers, which are driven from the bottom node and add 0.2 to 0.4 times the source noise at ff_hot for a few percent of the signal.

### Attempt 5

At ff_hot the LNTA of attempt 4 gives these shares of the noise factor, in units of the source noise (lnta testbench, schematic, circuits of commit 0ba97ed): input nfets 1.68, nfet gm fingers 0.39, top loads 0.34, pfet gm fingers 0.18 and input pfets 0.16. The trials below ran on scratch copies of ip/lnta.spice in a separate work tree, each with only the change named (lnta testbench, schematic).

- A degeneration resistor of about 2 kohm on every pfet gm finger cut their share from 0.18 to 0.08, but the NF alone fell by only 0.03 dB at ff_hot, and the lower pfet reference gate put the nfet copy cascode (xgpcopycas) 45 mV into triode at ss_cold.
- With the bottom drive of the pfet gm fingers removed (gates on an AC ground), the NF alone rose from 5.98 to 6.10 dB. The bottom path was therefore cancelling part of the input nfet noise.

The cause lies in the input pfet. With its gate on vss it puts its transconductance gp (about 4 mS at ff_hot) on the input node beside the source conductance GS. The channel noise of the input nfet reaches the top node with the factor (GS + gp) / (GS + gp + gn), where gn is the crossed-gate conductance of the nfet, while the signal reaches it as gn GS / (GS + gp + gn). The nfet share of the noise factor is then γ gm (GS + gp)^2 / (gn^2 GS), and a gp of about a fifth of GS raises it by about half.

Attempt 5 couples each pfet gate to its own input node through 1 pF and holds it at vss through 3.9 kohm, so the pfet keeps its DC current but conducts no signal. Its drain and that of its replica go to vss, and the bottom loads go. The chain estimate then reads 5.18, 4.41 and 6.68 dB (noise bench, extracted sampler, that work tree at commit 8769340). The LNTA alone reads 4.31, 3.56 and 5.43 dB with 52.2, 44.8 and 42.6 mS per side, 16.9 dB of return loss or more and every device saturated at the three corners and the seven crossed corners. The conversion gain is 34.55 and 34.11 dB at tt and ff_hot, and the stage-1 common mode at start-up moved by 1 to 4 ns.

Attempt 5 is not taken. The pfet half then shares only the DC current of the nfet half, and neither its input transconductance nor the pfet gm fingers carry signal, so the input is no longer a complementary common-gate pair and the gm-stage no longer an inverter. The architecture's LNTA row requires both halves' signal currents to reach the gm-stage. The noise row therefore stays in the pending list at 7.26 dB (attempt 4, in the design). The analysis above points at the next attempt within the architecture: cross-coupling the pfet gates to the opposite input as well, so that gp works with the crossed-gate gain instead of against it and the bottom node carries signal.

### Attempt 6

The runs named in this section (build/l6_*, n6_*, st6_*, lx6_h and build/scr/l6) were made in a separate work tree of the attempt, which was not kept.

Attempt 6 crosses each input pfet gate to the opposite input through a 2.1 pF MIM, as the nfet gate is crossed, and holds it at vss through 3.1 kohm, so the stack keeps its DC levels and the replica needs no change. An nfet switch ties the gate to vss while start is high, beside the switch of the nfet crossed gate. To give the bottom node more weight, the pfet gm gates are coupled through 2.1 pF instead of 0.5 pF and the pfet gm fingers (and their reference) are W=25 L=0.35 instead of W=36 L=0.5. The crossing puts about 0.5 pF of pfet gate capacitance on the input, so the Miller-cancel MIM grows from 0.18 to 0.31 pF. The circuit is at commit 5cd522b.

| corner | NF alone | gm per side | return loss | Cin | Cout | Rout | least saturation margin |
|---|---|---|---|---|---|---|---|
| tt | 5.43 dB | 50.6 mS | 20.0 dB | -0.66 pF | 50 fF | 48.0 kohm | 153.5 mV (xgnref3) |
| ss_cold | 4.68 dB | 40.2 mS | 23.1 dB | -0.58 pF | 51 fF | 66.7 kohm | 39.9 mV (xrepsrc20) |
| ff_hot | 6.46 dB | 46.0 mS | 19.2 dB | 0.00 pF | 48 fF | 31.2 kohm | 21.5 mV (xipn) |

These figures come from the lnta testbench (schematic, run build/l6_a6). The LNTA takes 5.7 mW at tt. The chain estimate reads 6.32, 5.68 and 7.62 dB (noise bench, extracted sampler, run build/n6_a6), worse than attempt 4 at every corner. The start-up bypass works: the stage-1 common mode settles in 59.8 ns at tt and 91.8 ns at ss_cold (startup bench, run build/st6_a6).

At ff_hot the input nfets now give 2.05 times the source noise in the LNTA alone, against 1.68 in attempt 4. The other shares hardly move (nfet gm fingers 0.38, top loads 0.37, pfet gm fingers 0.20, input pfets 0.11, bottom loads 0.08, pfet crossing resistors 0.02).

The cause is the weight of the bottom path. Let α and β be the output currents that a test current produces when it is injected into the top node and into the bottom node, and Gp the input conductance of the pfet (gp without the crossing, gp(1 + A) with it). Matched, the channel noise of the input nfet reaches the output as α (GS + Gp) - β Gp, and the signal as α Gn + β Gp, where Gn + Gp = GS. With x = Gp / GS and r = β / α, the nfet share of the noise factor scales as (1 - x) (1 + x (1 - r))^2 / (1 - x (1 - r))^2. The crossing raises x from about 0.2 to about 0.35, and that lowers the nfet share only if r is above about two thirds. We measured r with a test current at ff_hot: 0.09 in attempt 4 and 0.16 in attempt 6 (scratch runs under build/scr/l6/ab). For these two points the expression predicts a rise of 30% in the nfet share, and the testbench shows 22%.

We found no way to raise r by four times in this stack:

- The bottom load must stay near 100 ohm, because the input pfet keeps only 21 mV of saturation margin at ff_hot with its drain at 86 mV.
- A narrower input pfet (50 um) raises the input node and gives the bottom node more room at ff_hot, but the replica sources then go 24 mV into triode at ss_cold.
- The pfet gm fingers carry the same current as the nfet fingers, so more gm-stage current raises α as much as β. Their coupling now passes most of the bottom swing to their gates.

The steps below ran on scratch copies at ff_hot, each as the one before unless stated (lnta testbench, schematic, runs under build/scr/l6).

| step | NF alone | Gin | Cin | return loss |
|---|---|---|---|---|
| attempt 4 | 5.98 dB | 21.7 mS | 0.50 pF | 23.0 dB |
| pfet gates crossed through 2.1 pF (A) | 6.62 dB | 24.7 mS | 1.02 pF | 16.4 dB |
| as A, crossed through 1.5 pF (B) | 6.50 dB | 24.1 mS | 0.97 pF | 17.1 dB |
| as A, pfet gm gates through 2.1 pF (D1) | 6.49 dB | 24.8 mS | 1.03 pF | 16.3 dB |
| W=25 L=0.35 pfet gm fingers (E) | 6.41 dB | 24.8 mS | 1.02 pF | 16.4 dB |
| 0.31 pF Miller-cancel MIM (E12.5, attempt 6) | 6.46 dB | 25.0 mS | 0.00 pF | 19.2 dB |
| as E, crossed through 0.5 pF (G) | 6.15 dB | 23.1 mS | 0.88 pF | 18.4 dB |
| as E, 50 um input pfet (F) | 6.27 dB | 22.3 mS | 0.72 pF | 20.2 dB |
| attempt 4 with the bottom drive of D1 and E only (H) | 5.86 dB | 21.7 mS | 0.51 pF | 23.0 dB |

The noise figure rises steadily with the crossing capacitance, as the expression predicts for a small r. Attempt 6 is therefore not taken. The crossing helps only with a bottom path nearly as strong as the top path, which needs the noise-cancelling core of the reference thesis or a stack with more room below the input pfet.

The bottom drive alone (step H) is taken. It keeps the input pfet gates on vss and raises r from 0.09 to 0.16, and the input nfet share at ff_hot falls from 1.68 to 1.59 (5%, where the expression gives 6%). It is at commit fee9a35 and gives:

| corner | NF alone | gm per side | return loss | Cin | Cout | Rout | least saturation margin | chain estimate |
|---|---|---|---|---|---|---|---|---|
| tt | 4.73 dB | 53.8 mS | 25.4 dB | -0.15 pF | 50 fF | 48.0 kohm | 153.5 mV (xgnref3) | 5.64 dB |
| ss_cold | 3.97 dB | 46.6 mS | 25.2 dB | -0.44 pF | 51 fF | 66.7 kohm | 39.9 mV (xrepsrc20) | 4.86 dB |
| ff_hot | 5.86 dB | 43.8 mS | 23.0 dB | 0.51 pF | 49 fF | 31.2 kohm | 21.5 mV (xipn) | 7.13 dB |

The LNTA figures come from the lnta testbench (schematic, run build/l6_h) and the chain estimate from the noise bench (extracted sampler, run build/n6_h). The LNTA takes 5.7 mW at tt, as before. The shorter pfet gm fingers lower the output resistance at ff_hot from 35.2 to 31.2 kohm, still above 30 kohm. The stage-1 common mode settles in 57.9 ns at tt and 93.0 ns at ss_cold, against 56.4 and 94.7 ns before, and the levels end 7.2 and 8.8 mV from the operating point (startup bench, run build/st6_h).

At the seven crossed corners the lnta testbench with step H reads much as attempt 4 does (run build/lx6_h). The NF alone is 0.1 dB lower, and the input pfet at fs_hot (44.2 mV into triode) and the replica source at ff_hot_rc_high (0.2 mV) still leave saturation. The output resistance at ff_low_supply falls from 29.0 kohm (attempt 4, scratch run build/scr/l6/orig_x) to 25.4 kohm, and the gm there is 33.6 mS.

The noise row still misses at ff_hot, now by 0.13 dB. The gm at tt (53.8 mS) stays above 46 mS, as in attempt 4, and the input capacitance at ff_hot stays above 0.4 pF.

### Attempt 7

Attempt 7 was aimed at 6.5 dB at ff_hot through the gm that reaches the output, because stages 2 to 4 with their kT/C gave 28% of the output noise at ff_hot_rc_high and that share falls with the square of the LNTA gm. Two levers were proposed, unloading the top node by shrinking the Miller-cancel MIMs (xcnep, xcnen) and giving the gm-stage about 30% more current. It was made together with the new replica (see the note on the LNTA core replica). The steps below are scratch copies of ip/lnta.spice at ff_hot, each as the one before unless stated (lnta testbench, schematic, runs build/q_* and build/r*_l_*, chain estimates from the noise bench with the extracted sampler in scratch copies build/scr/tree_*).

| step | NF alone | gm per side | return loss | Rout | chain estimate |
|---|---|---|---|---|---|
| design at 014be14 | 5.86 dB | 43.8 mS | 23.0 dB | 31.2 kohm | 7.15 dB |
| new replica, gm-stage reference at 20 units instead of 15 (+33%) (C) | 5.82 dB | 45.1 mS | 23.0 dB | 17.0 kohm | |
| as C, Miller-cancel MIMs removed | 5.84 dB | 37.8 mS | 14.6 dB | 17.0 kohm | |
| as C, nfet cascode bias resistor (xncres) 15.0 kohm instead of 11.7 kohm, more drain room for the nfet gm fingers (E) | 5.75 dB | 51.4 mS | 23.2 dB | 18.3 kohm | |
| as E, Miller-cancel MIMs 0.09 pF | 5.74 dB | 47.7 mS | 17.9 dB | | |
| as E, Miller-cancel MIMs 0.24 pF | 5.78 dB | 52.7 mS | 26.3 dB | | |
| as E, top loads 0.98 kohm instead of 0.81 kohm | 5.63 dB | 54.0 mS | 23.0 dB | | |
| as above, cascode biases that track the finger current (G) | 5.62 dB | 55.7 mS | 23.1 dB | 21.5 kohm | 6.49 dB |
| as G, gm-stage reference back at 15 units, tracking biases scaled to it (K) | 5.74 dB | 45.6 mS | 23.1 dB | 32.0 kohm | 6.90 dB |
| as K, top loads 1.15 kohm | 5.64 dB | 47.0 mS | 21.7 dB | 32.0 kohm | 6.72 dB |
| as K, top loads 1.38 kohm | 5.56 dB | 47.6 mS | 19.3 dB | 32.0 kohm | 6.58 dB |

Unloading the top node does not work here. The Miller-cancel MIM runs from the crossed gate of one side to the top node of the other, which swings in phase with that gate and about ten times larger, so its current drives the crossed gate further and raises the crossed-gate gain A. Removing it lowered gm by 16% and left the noise figure unchanged, and the input capacitance rose to 1.42 pF, which took the return loss to 14.6 dB at ff_hot and 15.5 dB at tt. The noise figure alone is flat within 0.08 dB from 0.09 to 0.31 pF, while gm rises with the MIM, so 0.18 pF is kept.

The gm-stage current lever works for noise but breaks the output resistance at ff_hot. With 33% more current and the gm fingers given room to use it, the chain estimate reached 6.49 dB at ff_hot, but the output resistance fell to 21.5 kohm against the 30 kohm budget, because every device of the stage runs at lower ro and the nfet gm fingers (L=0.15) keep a gm ro of only 7.8. Longer or wider cascodes brought it to 28.3 kohm at best, with the pfet reference cascode (xgpcas) in triode. The variants without a device in triode reached 25.6 and 28.1 kohm with 60.2 and 64.0 fF of output capacitance against 60 fF (runs build/q_c4_ff_hot and build/q_vB_ff_hot). The lever is therefore not taken. At equal top loads (0.98 kohm) it is worth 0.41 dB of the chain estimate (6.49 against 6.90 dB).

The top loads are the lever that is taken. They are now 1.15 kohm (res_high_po_2p85, l=9) instead of 0.81 kohm, which raises the gain to the gm-stage and lowers the load's own share. At 1.38 kohm the replica OTA and the return loss fail at ff_low_supply (12.7 dB, OTA tail 128 mV into triode). Widening the OTA input pair from 4 to 16 um raised that tail margin only to -6 mV, so the loads stay at 1.15 kohm and the pair at 16 um.

The LNTA of attempt 7 is at commit f7f0109 (gm-stage as at 014be14, top loads 1.15 kohm, new replica). It gives (lnta testbench and noise bench, schematic LNTA, extracted sampler; runs build/q_f_*, build/q_fx_* and build/scr/tree_c1):

| corner | NF alone | gm per side | return loss | Rout | Cout | power | chain estimate |
|---|---|---|---|---|---|---|---|
| tt | 4.63 dB | 55.5 mS | 38.1 dB | 48.0 kohm | 50 fF | 5.05 mW | 5.42 dB |
| ss_cold | 3.87 dB | 47.2 mS | 23.2 dB | 66.7 kohm | 51 fF | | 4.70 dB |
| ff_hot | 5.67 dB | 46.7 mS | 21.7 dB | 31.2 kohm | 48 fF | | 6.75 dB |
| sf_cold | 3.90 dB | 51.5 mS | 33.2 dB | 51.7 kohm | 49 fF | | |
| sf_hot | 5.75 dB | 45.9 mS | 26.1 dB | 43.4 kohm | 48 fF | | |
| fs_cold | 3.60 dB | 61.9 mS | 39.7 dB | 50.3 kohm | 53 fF | | |
| fs_hot | 5.45 dB | 50.9 mS | 26.9 dB | 42.8 kohm | 51 fF | | |
| ff_low_supply | 5.88 dB | 35.9 mS | 19.0 dB | 25.4 kohm | 56 fF | | |
| ss_cold_rc_low | 3.91 dB | 59.1 mS | 22.8 dB | 53.1 kohm | 52 fF | | |
| ff_hot_rc_high | 5.63 dB | 41.4 mS | 16.9 dB | 40.5 kohm | 49 fF | | 7.57 dB |

The noise row now holds at the three locked corners, with 0.25 dB to spare at ff_hot. The shares at ff_hot are source 21.1%, folded source 0.5%, LNTA 60.0%, stage-1 nodes and kT/C 6.9% and stages 2 to 4 with their kT/C 11.5%, against 19.3%, 0.6%, 58.7%, 8.0% and 13.4% at 014be14 (noise bench). In units of the source noise the LNTA is 2.84 and the back end 0.87, against 3.05 and 1.11. In the LNTA alone at ff_hot the input nfets give 1.65, the nfet gm fingers 0.29, the top loads 0.25, the pfet gm fingers 0.15, the input pfets 0.12 and the nfet gm gate resistors 0.08 (1.59, 0.37, 0.33, 0.19, 0.11 and 0.08 before).

At ff_hot_rc_high the chain estimate stays at 7.57 dB (7.58 dB in the crossed-corner record at 15a32c3), with the LNTA at 48.8% and stages 2 to 4 with their kT/C at 27.0%. The core current follows the gm-stage reference, which falls with the high sheet resistance, so the LNTA gm there is 41.4 mS against 44.1 mS before, and the larger top loads gain nothing there. The other hot crossed corners improve: sf_hot 6.92 dB, fs_hot 6.62 dB and ff_low_supply 7.10 dB, against 7.22, 6.82 and 7.56 dB in that record, so ff_low_supply and ff_hot_rc_high still miss 7 dB (noise bench, build/scr/tree_c1).

The stage-1 common mode settles in 83.1 ns at ss_cold (startup testbench, see the note on the LNTA core replica), and the stage-1 centre of the sampler alone reads 40.39, 40.44 and 40.70 MHz at tt, ss_cold and ff_hot (stage1 testbench of signoff/sampler.toml, extracted sampler, commit f7f0109). What we would try next, in this order:

- Let the core current depend less on the sheet resistance, so that ff_hot_rc_high keeps the gm of ff_hot.
- Take the +33% gm-stage current with a gm finger of higher gm ro, which the output resistance at ff_hot needs.

## On the landed chain

With the extracted wiring in stages 2 to 4, the shared gm-cell bias and the LNTA start-up of the note on stage-1 start-up after the LNTA replica, the estimate reads 5.53 dB at tt, 4.81 dB at ss_cold and 6.88 dB at ff_hot (noise bench at commit de0cc77, run build/chk/b), so the row holds with 0.12 dB to spare. At the crossed corners it reads 7.10 dB at sf_hot, 6.80 dB at fs_hot, 7.25 dB at ff_low_supply and 7.90 dB at ff_hot_rc_high (make crossed at de0cc77), against 6.92, 6.62, 7.10 and 7.57 dB for attempt 7 alone. At ff_hot_rc_high the LNTA alone reads 5.65 dB against 5.63 dB, the gm-cells 1.20 mS against 1.245 mS, and stages 2 to 4 with their kT/C give 32.0% of the output noise against 27.0%. Which part of that rise comes from the heavier wiring of stages 2 to 4 and which from the gm-cell rework has not been traced. The hot crossed corners stand in the pending list (crossed_noise_hot).
