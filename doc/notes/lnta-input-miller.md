# LNTA input capacitance from the crossed gates

The input capacitance of each side must stay under 0.4 pF. The input nfet gate is driven from the opposite input through a large MIM, so it swings against the input, and its drain (the top node) swings with the input at the core gain.

## What was seen

When the top loads were raised from 400 ohm to 720 ohm and the input pair to 0.75 mA, the input capacitance rose from 0.56 pF to 1.03 pF per side at tt.

## Cause

The gate-drain capacitance of the input nfet sees the top-node swing plus the gate swing, about twelve times the input voltage. Its current flows through the crossing MIM into the opposite input, where it looks like a capacitance of about twelve times Cgd.

## Fix

A MIM of about 0.12 pF (7.5 um by 7.5 um) from each crossed gate to the opposite top node carries the opposite current. The input capacitance is now -60 fF at tt and 0.37 pF at ff_hot, and it reads -0.34 pF at ss_cold, where the top node has more gain (lnta testbench, schematic). Return loss is at least 24 dB at all three corners.

The cancellation depends on the ratio of Cgd to a MIM, which do not track, and on the core gain. The spread across corners (0.71 pF from ss_cold to ff_hot) is larger than the nominal figure, so the crossed corners and the extracted netlist should be run before the input network is drawn.
