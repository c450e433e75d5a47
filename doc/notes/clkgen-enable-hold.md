# Phases not held high before en at ss_cold

## What was seen

In the first run of the interlocked clock generator at ss_cold, the clock measurement stopped with "ph1 is not held high while en is low" for the en edge at 1.25 ns. The phases reached the supply only about 1 ns into the run.

## Cause

The clock bench starts from the operating point with the enable flip-flop forced into its enabled state, and en low must clear it. The reset of the predrivers then came from the flip-flop through four inverters (to enn, to enp and a two-stage buffer), and at ss_cold the chain took most of the first half period before en.

## Fix

The predriver reset r is taken from enn through one inverter, and the inverter that drives enn is larger (3 um nfet, 8 um pfet). Every en position at ss_cold now holds all four phases high for the half period before en (clock bench, schematic).
