# Stage-1 common-mode hold too weak for the LNTA start-up

## What was seen

In the chain start-up bench at tt the stage-1 common mode swung between 0.12 V and 1.02 V during the first 100 ns after the supply ramp, and settled only after 192 ns against the 100 ns that the project row allows.

## Cause

The LNTA output is a current source, and while its biases come up its n and p halves carry different currents, up to a few hundred microamperes. The sampler's common-mode inverters held each node with about 0.4 mS, so the imbalance pushed the nodes to the rails. The LNTA biases were also slow (see the note on LNTA start-up).

## Fix

The sampler now has five units diode-connected and five cross-coupled on every node, about 1 mS of common-mode conductance, as the design review asked. Together with faster LNTA biases and the gm-cell boost fix, the stage-1 common mode settles in 80 ns at tt and 62 ns at ff_hot (sign-off run, schematic). At ss_cold it still takes 125 ns, and that row stands in the pending list.

The differential conductance still cancels between the diode-connected and cross-coupled halves, and that cancellation depends on their matching. The image bench runs four mismatch samples per corner, but no run of the sampler alone over mismatch has been made.
