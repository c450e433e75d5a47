# Dump switches moving the code-00 centre

## What was seen

The first resizing of the dump path gave the bw1 share switches 10 um and the bw0 share switches 5 um, with resets to match, so that a dump would settle within a fifth of the on-time. The pole bench at tt then fitted 38.14 to 39.16 MHz at code 00, against 39.25 to 39.83 MHz before the change (schematic, same netlist otherwise). Code 00 is the code that the specification judges, and its bit gates are off.

## Cause

The dump switches added 29 um of gate per stage to every phase line, 116 um per line over the four stages. The clock drivers slowed, and the time each phase spends above 1.5 V fell from 205 to 184 ps at tt (pole bench waveforms). The rotation shares are then a little less finished at the end of each phase, which lowers every centre, as the centre-trim note describes. The node capacitance added by the bit gates accounts for only about 0.15 MHz of the shift.

## Fix

The share switches went to 4 um (bw1) and 2 um (bw0), which puts 18 um of dump gate on every phase line per stage, against 16 um in the first cut. The centres at code 00 are now 39.12 to 39.70 MHz at tt. The price is slower dump shares, which the note on ss_cold settling covers.

## Later sizing

The ss_cold settling rule later needed the share switches at 8 um (bw1) and 5 um (bw0), with 36 and 24 um bit gates taking most of the series resistance, which is 38 um of dump gate per line and stage. The phase drivers were scaled with that load instead of keeping the switches small, and CR was retrimmed (see the notes on ss_cold dump settling and on the phase gap).
