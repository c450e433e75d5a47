# CS-BPF centre below 38 MHz in place

## What was seen

The first pole run of the whole chain (pole bench, tt, schematic) fitted 36.7 MHz on stages 2 and 3 and 37.1 MHz on stage 4, against 38 to 42 MHz. Stage 1 sat at 40.7 MHz.

## Cause

The rotating capacitors were sized for the history capacitors with their switches alone. In place, every history node of stages 2 and 3 also carries the input of a gm-cell (about 0.15 pF, mostly the coupling capacitors' bottom plates and the gate stubs) and the output of another, and stage 4 carries the 100 fF output load. That lowers CR/(CH+CR) by about 8%.

## Fix

The rotating capacitor of csbpf went from 11.3 to 11.9 um square (262 to 290 fF of MIM), one cell for all three stages. The fitted centres are now 39.2 to 39.8 MHz at tt and 39.4 to 40.3 MHz at ff_hot for all four stages (sign-off run, schematic).
