# LNTA start-up

The stage-1 common mode must settle within 10 mV of VM in 100 ns after the 20 ns supply ramp. The LNTA output is a current source into the stage-1 nodes, which hold only about 0.8 mS of common-mode conductance per output pair. The gm-stage has no common-mode rejection, so any movement of the core top nodes during start-up reaches the outputs with a gain of about 12 from the gm-stage gates. An output within 10 mV of its final level needs the gm-stage gates within about 1 mV.

## What was seen

In the chain start-up testbench at tt, the stage-1 common mode swung between 0.12 V and 1.02 V and settled 192 ns after the ramp. We reproduced this with the LNTA alone, its outputs loaded by eight common-mode inverter units and 8 pF each (the share of the four stage-1 capacitors that one output sees), fed by the same ramp and the 50 ohm, 100 pF input drive. Its output level settled 193 ns after the ramp, and 175 ns with 1 pF in place of 8 pF.

## Cause

The settling was a chain of slow bias nodes, each started by the one before it.

- The replica fed ngate with 20 uA, and ngate charges the two crossed-gate networks (0.6 pF each through 20 kohm). It could only start once the supply passed about 1.45 V, and it reached its level about 20 ns after the ramp.
- The input nodes charge the 100 pF DC blocks of the source through the core. They follow ngate, and their last part settles with about 10 ns, set by the 50 ohm source and the core conductance.
- The rising input kicks the crossed gates through their MIM capacitors. Each kick decayed with the 15 ns of the 20 kohm bias resistor, and an input-gate error of 1 mV moves the core top node by about 3 mV.
- The gm-stage gates were biased through 20 kohm with 14 ns (nfet) and 35 ns (pfet) time constants. The two halves therefore followed the moving top node with different delays and carried very different currents for more than 100 ns.
- The pfet input gate was held by 20 kohm and 0.6 pF to vss (12 ns), and the rising input kicked it through the pfet gate capacitance.

## Fix

- The replica has five units (100 uA), so ngate is ready about 15 ns earlier.
- The crossed-gate bias resistors are 9 kohm (7 ns).
- The gm-stage gate resistors are 3.5 kohm (nfet) and 1.6 kohm (pfet), both near 3 ns, so the two halves move together and slow drift of the top node is filtered out.
- The gm-stage references run at three fingers (150 uA), so the gate networks pull them by only a few mV while they charge.
- The pfet input gates are tied to vss. The resistor and MIM there did nothing that a direct connection does not do better.

With these changes the LNTA-alone output settles 102 ns after the ramp at tt with 8 pF per output, and 82 ns with 1 pF (schematic). This is still at the limit. The remaining tail is the 10 ns settling of the input DC blocks. It passes to the outputs through the core and the gm-stage, and it cannot be made faster inside the LNTA without giving up the crossed-gate gain.

## Cost

In the chain start-up testbench at tt the stage-1 common mode is now 19 mV from its final level at 140 ns (it was about 430 mV off at 150 ns), but the row still failed at 216 ns. From 180 ns to 245 ns the stage-1 common mode swung by about 35 mV with a period near 55 ns, while stages 2 to 4 were flat. The LNTA alone showed no such swing. It came from the gm-cells, whose start-up boost pulled the shared ibias line down when it was released, and it is gone since that was mended (see the note on the gm-cell boost release).

The smaller bias resistors add noise and load the gm-stage gates. In our LNTA-only noise run (differential output with the hold, 760 MHz, tt) the noise figure rose from 6.6 dB to 7.3 dB, and the testbench transconductance fell from 26.8 mS to 23.8 mS. Power rose by 0.5 mW.

## Options not taken

- Larger gm-stage coupling capacitors with smaller resistors keep the noise down at the same time constant. They put more charge on the references at start-up, and the output settled later (114 ns).
- Larger crossed-gate capacitors slow the input, because the crossed gate then follows the common mode of the input and the nfet stops charging the DC blocks.
- Common-mode inverters at the LNTA outputs (diode-connected and cross-coupled, so that the differential conductance cancels) cut the output excursion by the ratio of the two common-mode conductances. Ten units of each per output gave 86 ns with the slower gate networks. This changes the output port from a pure current source, so we left it out.

## After the noise rework

The noise rework raised the crossed-gate capacitors from 0.6 pF to 1.6 pF and the top loads to 720 ohm. With the bias networks left as they were, the LNTA-alone bench (8 pF per output, output within 10 mV) settled 136 ns after the ramp at tt, 180 ns at ss_cold and 112 ns at ff_hot, against 95, 113 and 83 ns for the first cut in the same bench.

The rising input now pulls about 1.6 pF worth of charge through each crossed gate into ngate, so ngate overshoots by about 50 mV and the crossed gates sit 80 mV high for tens of nanoseconds. The core then runs hot, the top node swings down to 0.5 V and recovers over 70 ns, and the nfet gm gates follow that slow swing through their 3 ns coupling network.

We changed three things:

- Ten replica units (200 uA) instead of five, so ngate slews faster and holds its level against the injected charge.
- Crossed-gate bias resistors of 3.1 kohm (5 ns) instead of 9 kohm (14 ns with the larger capacitor).
- nfet gm gate resistors of 2.7 kohm (about 2 ns), so less of the slow top-node swing reaches the gm-stage.

The LNTA-alone bench now settles in 105 ns at tt, 141 ns at ss_cold and 82 ns at ff_hot. In the chain start-up testbench the stage-1 common mode settles in 88 ns at tt and 130 ns at ss_cold (schematic), so the ss_cold row still fails, 5 ns later than before the rework. The changes cost about 0.2 dB of LNTA noise figure at tt.

Two options were tried and not taken. A 1.0 pF crossing capacitor gave 100, 134 and 79 ns but 0.15 dB more noise. An nfet from vdd to each input, gated by ngate, to charge the input DC blocks faster changed nothing, because ngate itself is late.

## Start-up bypass (third noise attempt)

Attempt 3 of the noise work (2.1 pF crossing capacitors) settled the stage-1 common mode in 100.4 ns at tt and 148.6 ns at ss_cold. To find the cause we ran copies of the startup testbench by hand with ngate, the crossed gates, the inputs, the top nodes and the gm-stage gates saved (schematic LNTA with the extracted sampler, runs build/scr/base_tt and build/scr/base_ss_cold, 101.2 and 151.5 ns). At ss_cold the sequence was:

- ngate reached its level only about 50 ns after the ramp. The replica sources hang on rbias, whose eleven wide gates (about 4 pF) were pulled down by 20 uA, and the 200 uA of the replica then had to charge both crossing capacitors.
- The inputs began to rise only after that and settled about 95 ns after the ramp. The current that charges the 100 pF DC blocks of the testbench is limited by the 830 ohm top loads to about 1.5 mA per side.
- While the inputs rose, each crossing capacitor carried about 20 uA into its crossed gate, which sat 65 mV above ngate, and ngate itself sat 30 mV high. The core ran hot and the top nodes stayed 300 to 500 mV low until about 120 ns after the ramp.
- The nfet gm gates followed this slow recovery through their 2 ns coupling network and sat 20 to 30 mV high, which pulled the stage-1 common mode down by 130 to 200 mV.

The crossing capacitors are therefore part of the cause, but most of the delay comes from the late ngate and the slow charge of the DC blocks. We made these changes:

- rbias has 16 sink units (160 uA) and eight diode units, so the current density and the replica level are unchanged and rbias slews about three times faster.
- The replica has 20 units (400 uA), so ngate is near its level about 10 ns after the ramp at ss_cold.
- A start-up timer of the gm-cell kind (one 10 uA mirror unit charging a 0.56 pF MIM) drives two signals. While early is high, pfet switches short the top loads, so the core charges the DC blocks with several mA. While start is high, a pfet switch ties each crossed gate to ngate and nfet switches tie the gm-stage gates to their references. early is made by a low-threshold inverter and falls about 10 ns before start, so the step of the top nodes at its release is taken by the references while the gm gates are still tied.
- With the bypass in place the nfet gm gate resistors are 6.3 kohm (the noise variant of attempt 3). They load the gm gates less, and the slow start-up swing no longer reaches them.

At the operating point the timer node sits at vdd, so every switch is off in .op and .ac. The switches are sized against the resistor they short (about 300 ohm across the 830 ohm top loads, well under 1 ns on the gate networks) and are kept small because their junctions load the signal nodes.

For the iterations we used a reduced copy of the deck (LNTA, clock generator and sampler only, 200 fF on each stage-1 node). For attempt 3 it read about 5 ns later than the full chain at tt and 10 ns later at ss_cold. The top-load switches were W=40 in the deck from the fifth step on (W=16, as taken, gave the same 90 ns).

| step (reduced deck, schematic LNTA, extracted sampler) | tt | ss_cold |
|---|---|---|
| attempt 3 | 106.0 ns | 160.2 ns |
| rbias at 80 uA | | 135.8 ns |
| rbias at 160 uA and 20 replica units | | 124.9 ns |
| as above with the crossed-gate and gm-gate bypass | 50.8 ns | 123.1 ns |
| as above with the top-load bypass, early released at about 60 ns | | 90.4 ns |
| as above, early and start released 25 ns earlier | 28.5 ns | 68.2 ns |
| as above with 6.3 kohm nfet gm gate resistors (taken) | 47.4 ns | 73.0 ns |

The bypass alone does not help much. With the gm-gate bypass but no top-load bypass, start was released while the top nodes were still recovering, and the gm gates took up the rest of the swing through their coupling network. The top-load bypass is what shortens the charge of the DC blocks.

The whole chain with the extracted sampler (startup testbench, run build/st_b4) reads:

| corner | stage-1 common mode | every stage | op shift |
|---|---|---|---|
| tt | 75.6 ns | 91.0 ns | 2.4 mV |
| ss_cold | 148.6 ns | 148.6 ns | 7.8 mV |
| ff_hot | 60.1 ns | 78.0 ns | 1.8 mV |

The row now holds at tt and ff_hot but not at ss_cold, where the chain reads as late as before. A copy of the ss_cold run with the LNTA nodes saved (run build/scr/final_ss_cold, 149.1 ns) shows why the reduced deck was too hopeful there:

- ibias is shared with the gm-cells in the chain and is still 10 to 40 mV off in the first 20 ns after the ramp, so the inputs settle about 40 ns after the ramp instead of 20 ns.
- early and start are released about 25 and 38 ns after the ramp, while the top nodes are still 240 mV low. After the release the crossed gates sit 17 mV high, the top nodes recover over the next 40 ns, and the nfet gm gates (4.5 ns behind 6.3 kohm) follow 30 to 40 mV high. The stage-1 common mode stays about 200 mV low until 70 ns after the ramp.
- About 120 ns after the ramp, ibias, rbias and ngate jump by 6 to 12 mV. We think this is the start-up release of the gm-cells, whose timer falls about 90 ns after the ramp at tt and later at ss_cold, but their nodes were not saved. The stage-1 common mode swings by about 20 mV around it, more than the 10 mV band, so the row cannot hold at ss_cold while that disturbance reaches stage 1.

A later release helps with the second point. With a 1.0 pF timer capacitor (early and start about 50 and 68 ns after the ramp) the stage-1 common mode was within 10 mV 100 ns after the ramp, but the swing near 120 ns still set the figure at 148.6 ns (run build/scr/late_ss_cold, ss_cold only, not taken). The third point needs a quieter gm-cell release or an LNTA less sensitive to steps on ibias.

The cost at the operating point is the junction capacitance of the switches on the top nodes and gates, which lowers the LNTA gm by 1 to 2% (lnta testbench, schematic, runs build/l_b4 and build/w02, both with 2.7 kohm gm gate resistors), and 0.6 mW of power at tt for the larger replica and rbias currents. The lnta testbench now prints the drain current of every device, and its saturation margin leaves out devices with no current (the open switches and the idle halves of the timer inverters).

## Second timer

The gm-cell release was made quiet first (see the note on the gm-cell boost release). The stage-1 common mode at ss_cold then reached 0.53 V 80 ns after the ramp, against 0.664 V settled, and rose with a time constant of about 10 ns. The LNTA was the cause. After early fell, about 25 ns after the ramp, the top nodes recovered from 1.00 V to 1.17 V over the next 50 ns, and the nfet gm gates followed that recovery through their coupling network and sat 10 to 40 mV above their reference. Each millivolt there moves the stage-1 common mode by about 12 mV.

start now comes from a second timer (a 10 uA mirror unit and 0.94 pF), so it falls about 70 ns after the ramp at ss_cold, while early keeps the first timer. The crossed gates and gm gates stay tied to their references until the top nodes have nearly recovered. We tried these steps on scratch copies of the startup testbench with the LNTA and gm-cell nodes saved (extracted sampler, every other block schematic):

| step | ss_cold | tt |
|---|---|---|
| design at commit 0ba97ed | 148.6 ns | |
| gm-cell steering made before break | 109.7 ns | |
| as above, with both LNTA signals from one 1.0 pF timer | 120.1 ns | 90.0 ns |
| as the second step, with a second 0.94 pF timer for the gm gate bypass only | 104.2 ns | 69.6 ns |
| as the second step, with the second timer for the gm gate and crossed gate bypass | 105.3 ns | |
| as above, with a 30 kohm and 1 pF filter on the ibias mirror gates of the LNTA, bypassed during start-up | 118.0 ns | |
| as the fourth step, with the same filter | 116.0 ns | |
| as the fifth step, with the gm-cell timer at 0.7 pF (taken) | 94.8 ns | |

A single later timer moved early as well, and the top nodes then started their recovery later. The filter on the mirror gates made things worse, because the slow creep of ibias in the first 100 ns then reached the LNTA later still. With the second timer alone the stage-1 common mode sat 15 mV low until about 125 ns after the ramp, when the gm-cell release at ss_cold moved ibias and ngate by about 1.5 mV and brought it to its final level. The earlier gm-cell release takes that step inside the window.

At ff_hot that design left the stage 2 to 4 levels 18 mV from the operating point at the end of the 250 ns run, against 1.8 mV before, because the boost replicas stayed on the gate bias lines of the gm-cells after their current had been steered away and pulled those lines down until start fell. They are now disconnected by lead as well (see the note on the gm-cell boost release). The stage-1 common mode then settled in 100.5 ns at ss_cold, and a 0.6 pF gm-cell timer brought it back inside the row.

The startup testbench at the three corners, on the circuits of the merged dump-path rework (build/scr/st10, schematic with the extracted sampler), reads:

| corner | stage-1 common mode | every stage | op shift |
|---|---|---|---|
| tt | 56.4 ns | 82.6 ns | 8.1 mV |
| ss_cold | 97.2 ns | 112.7 ns | 12.5 mV |
| ff_hot | 47.8 ns | 70.5 ns | 8.7 mV |

The row holds at every corner, with less than 3 ns to spare at ss_cold in that run. The stronger bottom drive of the LNTA (sixth noise attempt, see the note on LNTA noise) was merged after it, and the clean-clone CI run at f73dba7 (extracted sampler, every other block schematic) reads 57.9, 95.5 and 49.6 ns for the stage-1 common mode, 82.7, 112.6 and 70.5 ns for every stage and 8.1, 12.4 and 8.7 mV of op shift at tt, ss_cold and ff_hot, so 4.5 ns are left at ss_cold. Until about 110 ns after the ramp the stage-1 common mode sits 17 to 20 mV low there, while the top nodes and ibias creep towards their final levels, and the gm-cell release moves ibias by about 1.5 mV and brings it to its final level. The margin therefore rests on the release time of the gm-cells, which their timer capacitor sets.

## True replica

The replica that sets ngate is now a quarter of a core side closed by an OTA (see the note on the LNTA core replica). While early is high it is diode-connected and a 200 uA mirror charges ngate, which takes over the role of the old 400 uA replica source. The startup testbench at ss_cold reads 83.1 ns for the stage-1 common mode, 112.7 ns for every stage and 12.6 mV of op shift (extracted sampler, commit f7f0109). tt and ff_hot have not been run with it. On the circuits of the merge (508cb4f) the row read 113.1 ns at ss_cold and 134.9 ns at tt, because the core top nodes creep for about 100 ns after early and the nfet gm gates follow that creep once start falls. start is now held until the creep is over (see the note on stage-1 start-up after the LNTA replica).
