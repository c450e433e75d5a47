# Divider lock with equal latch rails

## What was seen

With the latch keepers symmetric, the clock bench run that starts from both I rails low and both Q rails high (set by `.ic`, en high from the start) never produced a phase at tt. The keepers lifted both I rails to about 0.5 V in every hold phase, and the next transparent phase pulled both low again. Without mismatch nothing told the two rails apart.

## Cause

The loop of four clocked inverters maps the equal-rail state onto itself. A keeper can only break it in the hold phase, and a symmetric keeper in a mismatch-free run has nothing to amplify.

## Fix

- en is retimed by a flip-flop clocked by ckp. It clears at once when en falls, and releases the divider just after ckp falls, while the I latch holds. The first I transition therefore always gets a full half period, so the partial transition that produces equal rails cannot happen after an enable edge.
- The keeper is a cross-coupled pair switched on only in the hold phase, with its t-low side slightly stronger (pfet 1.5 against 1.2 um, nfet 0.75 against 0.6 um). Equal rails now resolve towards the reset state. At tt the equal-rails run starts in 5.5 LO cycles, at ff_hot in 0.6.

## Keeper strength

At first the keeper (header 2 um, pfets 1.2 and 1.5 um, nfets 0.75 and 0.6 um, footer 1 um) lifted the I rails only to 0.1 to 0.4 V in a hold phase. The equal-rails run stayed locked at ss_cold, and at tt it left the locked state after 5.5 LO cycles, and after about 10 LO cycles once the phase decode changed, because nothing but numerical noise set the moment. A keeper with a 4 um header, a 3 um pfet on the complement rail, a 1.5 um nfet on the true rail and a 2 um footer resolved equal rails within one hold phase (0.54, 2.14 and 0.41 LO cycles at tt, ss_cold and ff_hot), but its uneven load spread the phase widths at ss_cold from 174 to 196 ps, and the chain read 25.8 degrees of quadrature error there. The keeper then sat between the two: a 3 um header, 1.2 and 2 um pfets, 1 and 0.6 um nfets and a 1.5 um footer. The equal-rails run starts within 0.72 LO cycles at tt and 3.9 at ss_cold, and the phase widths at ss_cold are 190, 184, 188 and 193 ps (clock and clock_equal benches, schematic).

With the low-Vt latch input stage (12 um pfets) and the heavier rail loads of the interlocked decode, that keeper no longer resolved equal rails at ss_cold. The I rails rose only to 0.19 and 0.34 V in a hold phase, the Q latch resolved late in its hold phase, and the I latch closed before it could follow, so the clock_equal run gave no phase at all. The keeper is now 1.65 times larger with the same ratios (a 5 um header, 2 and 3.3 um pfets, 1.6 and 1 um nfets and a 2.5 um footer). The equal-rails run now starts within 0.52, 1.27 and 0.41 LO cycles at tt, ss_cold and ff_hot (clock_equal bench, schematic).

A fine sweep of the en edge in steps of a few picoseconds around the worst clock edge has not been run.
