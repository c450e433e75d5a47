# Dump shares at ss_cold

## Design

Each dump path is a static bit gate in series with a share switch on the phase line, and the dump capacitor sits behind the share switch. The rule is that a dump share settles within a fifth of the time the phase is fully on at ss_cold, which the clock bench puts near 180 ps above 90% of the supply. The aim was therefore a time constant of 36 ps or less there.

The series resistance is split unevenly. The bit gate is static and costs the phase lines nothing, so it carries most of the width, and the share switch stays as narrow as the rule allows:

| path | bit gate | share switch | reset | MIM (csbpf) | dump at tt |
|---|---|---|---|---|---|
| bw1 | 36 um, four fingers | 8 um | 9 um | 3.9 um square | 57 fF |
| bw0 | 24 um, two fingers | 5 um | 3 um | 3.25 um square | 35 fF |

The dump side of each bit gate sits on its inner drains. The MIM plates were cut so that the dump, with the junctions of the wider switches, stays at the 57 and 35 fF of the earlier sizing. Every phase line now carries 38 um of dump gate per stage (four bw1 shares and two bw0 resets on ph1 and ph3, four bw0 shares and two bw1 resets on ph2 and ph4), against 18 um before.

## Time constants

A single dump path was run in AC with its node held at the level that the pole bench shows (0.767 V at tt, 0.697 V at ss_cold, 0.854 V at ff_hot for stages 2 to 4, 0.649 V for stage 1 at ss_cold), the phase gate and the bit at the supply, and the other switches of the dump off (scratch bench in build/dump, schematic devices). The time constant is read from the -3 dB point.

| corner | bw1 before | bw0 before | bw1 now | bw0 now |
|---|---|---|---|---|
| tt | 36 ps | 47 ps | 17 ps | 17 ps |
| ss_cold | 76 ps | 109 ps | 32 ps | 34 ps |
| ss_cold, stage 1 | | | 24 ps | 25 ps |
| ff_hot | 27 ps | 34 ps | 14 ps | 13 ps |

The earlier figures of 141 and 173 ps came from a DC on-resistance taken with the node at 0.77 V. At ss_cold the nodes of stages 2 to 4 sit at 0.70 V, and the switch is so close to its threshold there that 70 mV of node level halves the time constant.

The same path driven by a ph1 pulse taken from the clock bench at ss_cold (run build/clk_v1, schematic sampler) shows what is left when the phase falls. Before the change, 17% of a bw1 share and 31% of a bw0 share were still left when the phase began to fall. Now the dump overshoots by about 3.5% of the step at that point. The overshoot is the gate kick of the rising edge, which is still decaying while the phase climbs its last 150 mV. It does not depend on the sign or size of the step, so it acts as a little more loss.

The loss per share of one bit, from ten LO cycles of one differential pair of history nodes with ideal phase pulses, is now the same at every corner:

| path | tt before | ss_cold before | tt now | ss_cold now | ff_hot now |
|---|---|---|---|---|---|
| bw1 | 1.43% | 1.34% | 1.41% | 1.44% | 1.39% |
| bw0 | 0.87% | 0.67% | 0.87% | 0.90% | 0.83% |

## Side effects

- The wider share switches and resets load the phase lines. The phase drivers and predrivers were scaled with the load (see the note on the phase gap).
- The bit gate channel and the dump-side node join the history node while a bit is set, which adds about 115 fF to each node at code 11. That narrows the band by about 3%, so code 11 now widens stages 2 to 4 by about 10% at tt instead of 12%, and moves their centres down by about 0.9 MHz against code 00.
- In the sampler, the drawn wiring adds loss to every dump, so its plates are smaller than those of csbpf (see the note on sampler dump wiring).
