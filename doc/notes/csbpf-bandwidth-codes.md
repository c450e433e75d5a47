# Bandwidth codes too wide at code 11

## What was seen

In the first cut, code 11 held 25.7 dB of image rejection at tt on the nominal sample, against 30.4 dB at code 00, with no margin left for mismatch. The stage radii fell from 0.929 at code 00 to 0.916 at code 11 (one recorded run in scratch copies of the pole and image benches).

## Cause

A dump loss L per share scales the pole radius by about sqrt(1 - L). The first cut dumped 66 fF (bw0) and 133 fF (bw1) of MIM on every node, about 1.5% and 3% per share, which would widen code 11 by about 30% and leave four stages near 22.7 dB in the ideal charge model. The dumps were reached through two 2 um switches in series, with a time constant near 170 ps at tt, so most of each share was left unfinished. That hid part of the loss at tt, and ff_hot, where the switches are stronger, finishes more of it.

## Fix

- The loss of code 11 is capped near 1.85% over each pair of phases, about 12.5% of widening, where the code-11 image bench reads 26.98 dB at tt and 27.00 dB at ff_hot on the nominal sample.
- The two bits are weighted 1 to 2 (about 0.6% and 1.2% per share), so codes 01, 10 and 11 widen in even steps.
- bw1 shares in ph1 and ph3 and bw0 in ph2 and ph4. This lets the resets of one bit sit on the phases of the other's shares, so the gate on each phase line is equal with a much narrower reset, and the two losses stay independent (r00 = r01 r10 / r11, from which the pole_codes bench prints the widening).
- The dump switches were sized against the phase line load. The share switches are 4 um (bw1) and 2 um (bw0), the resets 5 um (bw1) and 1 um (bw0), which puts 18 um of gate on every phase line per stage. The bit gates are static, so they are three times the share switch (12 and 6 um).
- Switch junctions make up about a quarter of the bw1 dump and a seventh of the bw0 dump, so the MIM plates (4.5 and 3.7 um) were trimmed on the loss fitted in the pole bench.

The pole bench at code 00 and the pole_codes bench then read, per stage (schematic):

| code | tt centre | tt radius | tt widening | ff_hot centre | ff_hot radius | ff_hot widening |
|---|---|---|---|---|---|---|
| 00 | 39.12 to 39.70 MHz | 0.9249 to 0.9288 | 0 | 39.35 to 40.24 MHz | 0.9259 to 0.9294 | 0 |
| 01 | 39.05 to 39.63 MHz | 0.9220 to 0.9259 | 3.9 to 5.0% | 39.23 to 40.16 MHz | 0.9227 to 0.9266 | 4.1 to 4.9% |
| 10 | 38.99 to 39.56 MHz | 0.9190 to 0.9234 | 7.0 to 8.3% | 39.11 to 39.99 MHz | 0.9214 to 0.9239 | 6.3 to 8.1% |
| 11 | 38.92 to 39.49 MHz | 0.9162 to 0.9202 | 12.0 to 12.5% | 38.99 to 39.92 MHz | 0.9183 to 0.9210 | 10.7 to 12.3% |

On the nominal sample at tt the image benches of the codes read 29.26 dB (code 01), 28.06 dB (code 10) and 26.98 dB (code 11), about 0.26 dB per percent of widening. The mismatch samples of `make codes` will show how much of the 2 dB margin of code 11 is left.

The widening comes from r01 r10 / r11. Against the code-00 radii fitted in the pole bench it agrees within 0.1% on every stage at tt and ff_hot. Stage 1 widens less than the others at ff_hot (6.3% at code 10), which we have not traced yet.

The pole_codes bench now runs every code at every corner, and image_code11 runs code 11 on the nominal sample. The mismatch samples of every code run from `make codes`.

The dump switch sizes above were later replaced to settle the shares at ss_cold (see the note on ss_cold dump settling). The wider bit gates add capacitance to the history nodes while a bit is set, so code 11 now widens stages 2 to 4 by less than the table shows.
