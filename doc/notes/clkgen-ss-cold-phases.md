# Narrow phases at ss_cold

## What was seen

At ss_cold (1.62 V, -40 C) the phases were only 184 to 193 ps wide at mid-supply, against 312.5 ps for a quarter LO period, and peaked near 1.5 V. The least gap was 113 ps (clock bench, schematic). The chain at ss_cold read 17.8 degrees of quadrature error and the pole bench fitted 1.1 to 9.4 MHz, because the rotation switches barely conducted.

## Cause

The divider latches, the decode and the drivers used regular-Vt devices. At ss_cold a regular nfet carries about 7 uA/um with its gate at mid-supply against 24 uA/um for the low-Vt nfet, and a regular pfet less than 1 uA/um, so every stage waited for a nearly full input swing. A latch rail crossed mid-supply about 280 ps after the input clock edge, close to the 312 ps half period. The phase ends were skewed to fall fast, and the slow rising edges that start the next phase made the gap a third of the phase.

## Fix

Every nfet in the clock path from the input buffers to the predrivers is low-Vt, and the latch input pfets went from 6 to 12 um. A latch rail now crosses mid-supply 170 to 220 ps after the input clock edge at ss_cold, about 100 ps of which is the input buffer. The gap is set by the interlock described in the note on the phase gap, not by skew. The charge sharing at ss_cold also needed wider rotation switches (see the note on charge sharing at ss_cold).
