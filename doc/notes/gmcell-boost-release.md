# gm-cell boost release pulled the ibias line

## What was seen

In the chain start-up bench at tt the stage-1 common mode was within 10 mV by about 100 ns, then dipped by 21 mV and overshot by 16 mV between 120 and 160 ns, so it settled only at 146 ns against the 100 ns of the project row. A run that also saved the ibias line and the LNTA bias nodes showed ibias falling from 0.852 V to 0.819 V at the moment the gm-cell start signal fell, then recovering over about 20 ns. The LNTA gm-stage biases moved with it, and the LNTA n/p current balance with them.

## Cause

The start-up boost replicas of each gm-cell take their current from four ibias units (24 units on the chip). When start fell, a series switch cut that current, the unit drains collapsed to vss, and the units left saturation. Their gate charge changed and pulled the shared ibias gate line down. The LNTA copies ibias into milliamperes, so a 33 mV dip showed up as a common-mode step on the stage-1 nodes.

## Fix

The boost current was then steered, not cut. When start falls, a second switch connects the boost drains to a rail (vdd on the nfet side, vss on the pfet side), so the units stay saturated and their gate charge does not move. The timer capacitor was also cut from 1.7 to 0.9 pF, so that the release comes about 90 ns after the ramp. The stage-1 common mode then settled in 80 ns and every monitored level within 93 ns (startup bench, tt, schematic).

## Break before make at the release

At ss_cold the release still kicked the shared lines. A copy of the startup testbench with the gm-cell and LNTA nodes saved (circuits of commit 0ba97ed, extracted sampler) showed the boost drain bnb falling from 0.45 V to 0.16 V as start fell, about 115 ns after the ramp. The timer crosses the inverter threshold slowly, so start and startb were both near mid-supply for a few nanoseconds, and neither the boost switch nor the steering switch conducted. The boost units fell into triode and pulled ibias down by 7 mV, then up by 9 mV. The LNTA turned that into a 190 mV spike on ngate and a 17 mV overshoot of the stage-1 common mode, which settled only 148.6 ns after the ramp.

The steering switches then took their gates from lead, a second inverter on the timer node that is skewed low (strong nfet), so the boost current has reached the rail before start cuts its first path. In the same copy bnb then stepped up from 0.50 to 0.70 V, and ibias moved by less than 2 mV. With the LNTA of the design the stage-1 common mode settled in 109.7 ns at ss_cold, and the rest came from the LNTA (see the note on LNTA start-up).

lead also disconnected the boost replicas from the gate bias lines. With only the steering moved, those replicas stayed on the lines without their current until start fell and pulled them down, so the gates were released off their level, and at ff_hot the stage 2 to 4 levels were still 18 mV from the operating point at the end of the startup run.

The timer capacitor went from 0.9 to 0.6 pF, so the release comes earlier and its last kick is over before the stage-1 deadline at ss_cold (see the note on LNTA start-up). With 0.8 pF the stage-1 common mode settled in 100.2 ns at ss_cold, just outside the row, and with 0.7 pF in 94.8 ns before the replicas were disconnected by lead and in 100.5 ns after.

## Shared bias block

The boost, the steering and the timers have left the cells (see the note on the shared bias). The boost of the shared block takes its current from the replica lines vsp and vsn of gmbias, not from chip ibias units, and it draws no current after the release, where the steered boost of the six cells drew 480 uA for good. Its replica is a diode on its own node that a switch joins to the gate line, and its current sources are turned off at their gates, so no device that ibias or a gate line sees leaves saturation at the release. In the startup bench at ss_cold ibias now stays within 0.1 mV of its final level from 60 ns after the start of the ramp on (scratch copy of the deck at commit 370ef4c, schematic with the extracted sampler).
