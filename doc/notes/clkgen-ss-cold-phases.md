# Narrow phases at ss_cold

## What was seen

At ss_cold (1.62 V, -40 C) the phases are only 184 to 193 ps wide at mid-supply, against 312.5 ps for a quarter LO period, and the least gap is 113 ps (clock bench, schematic). The chain at ss_cold then reads 17.8 degrees of quadrature error and 26.9 and 27.4 dB of gain on I and Q. With the weakest keeper the divider did not start at all in the chain at ss_cold, although it started in the clock bench from the forced locked state.

## Cause

The divider latches, the NAND3 decode and the drivers use regular-Vt devices, and the pfet_01v8 threshold is near 1 V at -40 C, so every stage is slow at 1.62 V. The phase ends are skewed to fall fast, and the rising edges that start the next phase are slow, so the gap grows to a third of the phase. With phases that short, the charge sharing of a rotating capacitor does not finish, and small differences between the four phase widths turn into I/Q error.

## Still open

The fix belongs to the corner work on the clock generator: faster latches (wider devices or low-Vt nfets in the divider), a gap set by an interlock between neighbouring phases rather than by the rise and fall skew, and a check that the divider starts from its operating point at ss_cold in the chain. Until then the ss_cold rows that depend on the clock stand in the pending list.
