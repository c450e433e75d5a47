# Divider lock with equal latch rails

## What was seen

With the latch keepers symmetric, the clock bench run that starts from both I rails low and both Q rails high (set by `.ic`, en high from the start) never produced a phase at tt. The keepers lifted both I rails to about 0.5 V in every hold phase, and the next transparent phase pulled both low again. Without mismatch nothing told the two rails apart.

## Cause

The loop of four clocked inverters maps the equal-rail state onto itself. A keeper can only break it in the hold phase, and a symmetric keeper in a mismatch-free run has nothing to amplify.

## Fix

- en is retimed by a flip-flop clocked by ckp. It clears at once when en falls, and releases the divider just after ckp falls, while the I latch holds. The first I transition therefore always gets a full half period, so the partial transition that produces equal rails cannot happen after an enable edge.
- The keeper is a cross-coupled pair switched on only in the hold phase, with its t-low side slightly stronger (pfet 1.5 against 1.2 um, nfet 0.75 against 0.6 um). Equal rails now resolve towards the reset state. At tt the equal-rails run starts in 5.5 LO cycles, at ff_hot in 0.6.

## Still open

At ss_cold the equal-rails run stays locked. The keeper lifts the I rails only to 0.1 to 0.4 V in a hold phase, below the nfet threshold at 1.62 V and -40 C. The en-position runs at ss_cold start normally, because the retimed release never creates equal rails. A stronger hold-phase keeper, or a larger deliberate imbalance, is the next step, and it costs phase-width balance (the imbalance above already spreads the widths by about 2 ps at tt).

A fine sweep of the en edge in a few picosecond steps around the worst clock edge has not been run.
