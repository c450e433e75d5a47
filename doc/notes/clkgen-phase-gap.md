# Gap between phases

## Design

Each phase is the AND of one I rail, one Q rail and the retimed enable, made by a NAND3 and three inverters. The phase that ends and the phase that starts are driven by the two rails of the same latch, so their timing is set by the decode and driver paths only. Every stage is skewed towards the edge that ends a phase, and the last stage (60 um nfet, 70 um pfet) falls faster than it rises.

## What was seen

- The first sizing (weak predrivers, 90 um pfet) gave a gap of 184 ps at tt and phases only 130 ps wide. Rebalancing the taper (NAND3 3/2 um, then 3/5, 10/20 and 60/100 um) brought the gap to 17 ps.
- After the latch was made faster, the same driver gave 4.5 ps at tt and -8 ps (overlap) at ff_hot. With the last pfet cut to 70 um the gap is 19.6 ps at tt, 2.1 ps at ff_hot and 83 ps at ss_cold.

## Still open

The gap misses the 5 ps budget at ff_hot, and at ss_cold the phases are only about 227 ps wide at mid-supply. The gap follows the ratio of rise to fall delay and does not track across corners, so more skew would only widen the ss_cold gap further. A non-overlap interlock, for example gating each NAND with the predriver of the previous phase, would make the gap hold by construction at the cost of some width.
