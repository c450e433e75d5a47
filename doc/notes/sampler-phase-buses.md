# Phase buses of the drawn sampler

## What was seen

The four phase buses ran under the switch row as 0.34 um of metal 2, 130 um long, with their ports at the left end. At the kit's 0.125 ohm per square of met2 that is about 47 ohm end to end, about 10 ps to the farthest mixer switch and about 9 mA of peak current per edge on a thin line. The extraction is capacitance only, so no bench saw the resistance.

## Fix

The phase buses moved to met4, 1.6 um wide, with 0.4 um met4 vss shields 0.4 um away on both sides of each. Each gate stub still runs on met1 to one common depth and rises to its bus through a stack of via1, via2 and via3. The four buses share one span, one width and one port position, the middle of the span of all phase switches, so they are fed at the middle and are alike. At the kit's 0.047 ohm per square of met4 (rm4 of the r+c corner files) a bus is about 3.8 ohm end to end, and about 1.9 ohm from the feed to either end.

DRC, LVS and extraction pass (`signoff run signoff/sampler.toml`, in the `.ci/run` at 7b3b188). The cell grew from 65,149 to 66,741 um2. The extracted wiring capacitance of each phase line rose from 49.8 to 59.0 to 59.8 fF, and the history nodes gained about 1 fF because the common-mode gate stubs cross the deeper phase group. The stage1 bench, now driven by the clock generator, reads 40.56, 40.28 and 41.23 MHz at tt, ss_cold and ff_hot (`.ci/run` at 7b3b188, extracted sampler).
