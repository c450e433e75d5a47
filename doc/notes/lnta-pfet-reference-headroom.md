# LNTA pfet gm reference in triode at ff_hot

Each pfet reference finger has its gate on its cascode drain, so the reference finger and its cascode share one source-gate voltage. Both must stay saturated at every corner.

## What was seen

At ff_hot the pfet reference fingers were 178 mV and their cascodes 140 mV short of saturation, and the pfet gm fingers followed them. The outputs left 73 uA of DC imbalance.

## Cause

The lvt pfet had about 0.59 V of source-gate voltage at ff_hot, while the model put the saturation voltage of the finger near 0.40 V and of the cascode near 0.50 V. More drop across the fingers only moved the shortfall to the cascodes. Narrow fingers (4 um) made it worse, because their overdrive rose as fast as their source-gate voltage.

## Fix

- The pfet gm fingers and their reference are standard-Vt pfets, 36 um and 0.5 um long, so the source-gate voltage carries the higher threshold and both devices fit. At ss_cold the wide finger keeps the reference gate high enough for the nfet copy cascode below it.
- The cascodes stay at 4 um per reference finger and 40 um (ten fingers) at the output, which keeps the output capacitance at 56 fF at tt and 59 fF at ss_cold.
- The wide standard-Vt reference puts its gate lower at ss_cold, and the nfet copy cascode below it was then 22 mV short of saturation. The nfet gm fingers now keep 0.21 V instead of 0.25 V (xncres), which lowers the cascode gates and gives the copy cascode 11 mV of margin there. This costs about 8% of gm and of output resistance at ff_hot.

Every device of the gm-stage is now saturated at all three corners, and the outputs leave 1.6 uA of imbalance at tt, -4.5 uA at ff_hot and 8.1 uA at ss_cold (lnta testbench, schematic). The output resistance is 41 kohm at ff_hot.
