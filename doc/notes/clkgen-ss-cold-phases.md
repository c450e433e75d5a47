# Narrow phases at ss_cold

## What was seen

At ss_cold (1.62 V, -40 C) the phases were only 184 to 193 ps wide at mid-supply, against 312.5 ps for a quarter LO period, and peaked near 1.5 V. The least gap was 113 ps (clock bench, schematic). The chain at ss_cold read 17.8 degrees of quadrature error and the pole bench fitted 1.1 to 9.4 MHz, because the rotation switches barely conducted.

## Cause

The divider latches, the decode and the drivers used regular-Vt devices. At ss_cold a regular nfet carries about 7 uA/um with its gate at mid-supply against 24 uA/um for the low-Vt nfet, and a regular pfet less than 1 uA/um, so every stage waited for a nearly full input swing. The latch took about 280 ps from the clock edge to mid-supply, close to the 312 ps half period. The phase ends were skewed to fall fast, and the slow rising edges that start the next phase made the gap a third of the phase.

## Fix

Every nfet in the clock path from the input buffers to the predrivers is low-Vt, and the latch input pfets went from 6 to 12 um. The latch now switches in about 110 ps at ss_cold. The gap is set by the interlock described in the note on the phase gap, not by skew. The charge sharing at ss_cold also needed wider rotation switches (see the note on charge sharing at ss_cold).
