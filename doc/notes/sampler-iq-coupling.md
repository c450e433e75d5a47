# Unequal coupling between the history nodes of the drawn sampler

## What was seen

The first extraction of the sampler coupled I+ to Q+ with 62 fF, Q+ to I- with 58 fF and I- to Q- with 63 fF, but Q- to I+ with only 14 fF. A later layout showed the same pattern on the rotating nodes: CR0 to CR1, CR1 to CR2 and CR2 to CR3 were 6.7 to 7.3 fF, and CR3 to CR0 under 2 fF. Such an open chain is not symmetric under the rotation I+, Q+, I-, Q-, so it acts as an I/Q imbalance in stage 1.

## Cause

Every group of four lines ran in the order ip, qp, in, qn (or cr0 to cr3): the m2 buses, the m3 tracks in the array gaps, the links to the gate buses and the switches, which stood CR by CR. A line at either end of such a group has only one neighbour.

## Fix

- The rotating, history and phase buses, above and below the row, have a vss shield between every two of them, and so do the history-node links left of the row.
- Rotation and mixer switches are grouped by history node, with a substrate tap between groups, so no two history-node strips run side by side.
- In the arrays the track order turns by one slot from gap to gap, so each pair of neighbouring capacitors is side by side in three of the four gaps.

The couplings between neighbouring history nodes are now 9.1 to 10.1 fF, and 4.5 to 5.6 fF between opposite nodes. Between the rotating nodes they are 4.3 to 4.7 fF for every neighbouring pair and 1.3 to 1.7 fF across.
