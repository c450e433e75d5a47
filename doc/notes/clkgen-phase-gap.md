# Gap between phases

## Design

Each phase is decoded from one I rail and one Q rail by a NAND2 with low-Vt nfets, gated by en in a second NAND2, and driven through an interlocked predriver and a phase driver. The decode threshold sits well below mid-supply, so neighbouring decoded phases overlap. The predriver of a phase is an AOI gate that pulls low only when its decoded phase is high and the predriver of the previous phase is high, which means the previous phase driver has begun to pull its line down. The gap is therefore one gate delay plus the difference between the rise and fall delays of the phase drivers, and it cannot close at any corner.

## What was seen

- The first sizing of the old skewed decode (weak predrivers, 90 um pfet) gave a gap of 184 ps at tt and phases only 130 ps wide. Rebalancing the taper brought the gap to 17 ps. After the latch was made faster, the skewed drivers gave 19.6 ps at tt, 2.1 ps at ff_hot and 83 ps at ss_cold, because the gap followed the ratio of rise to fall delay.
- The first interlocked predriver had the reset pfet in series with the pull-up, so the end of every phase went through a two-high pfet stack. The predriver rose in 182 ps (10-90%) at tt and the gap was 58 ps.
- Widening the rotation switches to 28 um raised each line from 0.48 to 0.67 pF. The phase drivers then fell more slowly than they rose at ff_hot, and neighbouring phases overlapped by 3 ps there.

## Fix

- The end of a phase goes through the decode pfet of the predriver alone. The reset cuts off only the small pfet that holds the predriver high while the previous phase is on, and en holds every decoded phase high, so the two never fight.
- The phase driver nfet is regular-Vt. On the slow predriver edge it starts later at ss_cold than at ff_hot, which offsets part of the corner spread of the interlock delay. The driver is 41 um nfet and 170 um pfet, and the nfet width trims the gap by about 1.5 ps per um.

The clock bench (schematic, eight en positions) now gives:

| corner | least gap | largest gap | width at mid-supply | 10-90% rise | 10-90% fall | time above 90% of the supply |
|---|---|---|---|---|---|---|
| ff_hot | 6.2 ps | 6.5 ps | 303 to 310 ps | 60 ps | 71 ps | 228 ps or more |
| tt | 16.4 ps | 16.7 ps | 294 to 299 ps | 64 ps | 68 ps | 217 ps or more |
| ss_cold | 33.1 ps | 33.6 ps | 277 to 282 ps | 79 ps | 75 ps | 186 ps or more |

ph4 is 3 to 6 ps wider than the other phases at every corner. We have not traced where this comes from.

## Drivers for the dump switches

Settling the dump shares at ss_cold put 38 um of dump gate per stage on every phase line instead of 18 um, and the line capacitance in the clock bench rose from 734 to 824 fF at tt. The phase drivers went from 41 and 170 um to 46 and 190 um, and the predrivers from 32 and 64 um to 36 and 72 um, which keeps the edges, the gap and the time at full drive where they were. The clock bench (extracted sampler, circuits of cc7a950) now gives:

| corner | least gap | largest gap | width at mid-supply | 10-90% rise | 10-90% fall | time above 90% of the supply | line capacitance | power |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 5.3 ps | 5.4 ps | 304 to 311 ps | 63 ps | 76 ps | 225 ps or more | 860 fF | 25.6 mW |
| tt | 15.5 ps | 15.6 ps | 295 to 300 ps | 67 ps | 73 ps | 214 ps or more | 824 fF | 19.2 mW |
| ss_cold | 32.6 ps | 32.9 ps | 277 to 283 ps | 86 ps | 81 ps | 179 ps or more | 789 fF | 14.2 mW |

Rise and fall differ by 13 ps at most (ff_hot). The 178.7 ps at full drive at ss_cold is 5.3 dump time constants and 4.9 sharing time constants of the rotation switches there (single-path AC benches, see the notes on ss_cold dump settling and on crossed corners).

A trial with 240 um pfets, meant for the slow rising edges at fs_cold, closed the least gap at ff_hot to 3.1 ps, so the pfet was left at 190 um (see the note on crossed corners).
