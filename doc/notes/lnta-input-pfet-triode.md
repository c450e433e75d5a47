# LNTA input pfet in triode at fs_hot

The input pfet of each side carries the core current from the input node to the bottom node with its gate at vss. It must stay saturated at every corner, crossed corners included.

## What was seen

With the LNTA of the fourth noise attempt (commit 0ba97ed), the lnta testbench at the crossed corners put the input pfet (xipn) 44.2 mV into triode at fs_hot and its replica (xrepp) 35.3 mV, and the input pfet 0.2 mV into triode at ff_hot_rc_high (schematic).

## Cause

The lvt pfet with its body on the input node has almost no threshold at 105 C. At fs_hot the model gives it 6 mV of threshold and a saturation voltage of 0.424 V at 0.471 V of source-gate voltage, so its drain must stay within about 47 mV of its gate. The 97 ohm bottom load holds the drain at 89 mV.

## Trials

These ran on scratch copies of the LNTA in a separate work tree (lnta testbench, schematic).

- A smaller bottom load in the core alone made it worse (-50.9 mV at ff_hot), because the replica still set the input level with its own bottom resistor, and the core input fell by more than the drain.
- An input pfet of L=0.5 kept 35 mV at fs_hot, but the higher input level left the replica sources 34 mV short of saturation at ss_cold, and the gm fell to 35 mS there.
- With the pfet drain on vss (the fifth noise attempt) the pfet is saturated by construction, but that attempt takes the signal off the pfet half and is not taken (see the note on LNTA noise).

## Still open

The case stands in the pending list. A mend within the architecture must lower the bottom node at fs_hot without raising the input level at ss_cold, for example a bottom load that tracks the pfet threshold.

## With the true replica

The replica is now a quarter of a core side, built from its own fingers and load units (see the note on the LNTA core replica), so the core current no longer drifts away from the replica at fs_hot. It fell there from 0.87 to 0.79 mA per side, and the input pfet is still 41.1 mV into triode, with its drain at 85 mV and 0.41 V of saturation voltage (lnta testbench, schematic, commit f7f0109, run build/q_fx_fs_hot). The current was therefore the smaller part of the miss. The replica pfet misses by the same amount, so the replica now shows the case as well. At ff_hot_rc_high the input pfet keeps 7.4 mV.
