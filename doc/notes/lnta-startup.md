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
