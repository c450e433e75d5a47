# Sampler wiring moves the stage-1 centre up

## What was seen

The first extraction of the drawn sampler held 1.9 pF of wiring, with 241 to 249 fF from each history node to vss alone. With small top-plate contacts (see below) it still held 1.66 pF: 260 to 287 fF on each history node, 70 to 80 fF on each rotating node and 54 fF on each mixer node, against the 15, 6 and 10 fF wire loads that the schematic carried. On that layout the stage1 bench fitted 49.4 MHz at tt, where the schematic gives 40.5 MHz.

## Cause

- The top-plate contact covered the whole MIM unit. Magic extracts m4 over the m3 bottom plate as wiring even where the MIM lies between them, about 40 fF for each 22 um unit.
- Every drain and source strip rose on m1 through the whole stack of buses. The drain strips of the rotation and mixer switches ran beside their source strips, 0.18 um apart, far above the devices.
- The CR tracks crossed the whole stack to reach their buses at its bottom.

Charge on the rotating and mixer nodes rotates with CR, so their wiring raises the centre, while the history-node wiring lowers it by much less.

## Fix

- Each unit has a 2 um top-plate contact in its middle, with one m4 stub to its track.
- All device tops line up, so the strips leave the devices at one height, and the mixer and rotating buses are the lowest of the stack.
- Nets that never meet share bus levels (dump nets under the dump capacitors, rotating and mixer nets to the right), which shortens the stack to 27 levels.
- The array tracks run unshielded 1.6 um apart, and the gaps between the arrays and the buses are smaller.
- Above each rotation switch the two source strips step out to the middle of the device gap, away from the drain strip of the rotating node.

The wiring is now 1247 fF: 209 to 214 fF per history node, 60 to 62 fF per rotating node and 31 fF per mixer node. On each mixer node about 21 fF of this lies inside the fingered switches, in the li and m1 strips of drain and source. On each rotating node that part is about 18 fF, and the CR tracks with their top-plate stubs add about 16 fF inside the array and 8 fF below it. Moving the inner drain to m2, with m1 only at contact pads, saved at most 2 fF per node in Magic's extraction, so it was not kept.

The stage1 bench now fits 46.9 to 47.3 MHz over the three corners. A trial with 4.4 um CR units (168 fF per CR, 28% less than 233 fF) gave 39.7 to 40.0 MHz and radii of 0.927 to 0.930 over the three corners, so the stage-1 trim must take CR down by more than the 20% that was planned for it.

The stage1 bench was then given phases with 80 ps edges and 16 ps of gap, about what the clock generator gives at tt, instead of 30 ps edges and 20 ps. The slower edges leave the shares a little less finished, and 4.4 um units fitted 38.8 to 39.2 MHz. The CR units are now 4.6 um (about 184 fF per CR): the stage1 bench fits 40.5 to 40.8 MHz over the three corners, and the pole bench at tt fits stage 1 of the chain, with the extracted sampler, at 40.03 MHz.
