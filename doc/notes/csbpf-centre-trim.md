# CS-BPF centre below 38 MHz in place

## What was seen

The first pole run of the whole chain (pole bench, tt, schematic) fitted 36.7 MHz on stages 2 and 3 and 37.1 MHz on stage 4, against 38 to 42 MHz. Stage 1 sat at 40.7 MHz.

## Cause

The rotating capacitors were sized for the history capacitors with their switches alone. In place, every history node of stages 2 and 3 also carries the input of a gm-cell (about 0.15 pF, mostly the coupling capacitors' bottom plates and the gate stubs) and the output of another, and stage 4 carries the 100 fF output load. That lowers CR/(CH+CR) by about 8%.

## Fix

The rotating capacitor of csbpf went from 11.3 to 11.9 um square (262 to 290 fF of MIM), one cell for all three stages. The fitted centres are now 39.2 to 39.8 MHz at tt and 39.4 to 40.3 MHz at ff_hot for all four stages (sign-off run, schematic).

## Retrim for the settled dump path

The wider bit gates and dump switches of the ss_cold settling work lowered every centre at code 00 by 0.2 to 0.4 MHz (pole bench, build/pole_v1), through the junctions and overlap of the wider bit gates on the history nodes and the heavier phase lines. We did not separate the two. The csbpf CR went from 11.7 to 11.77 um square and the sampler CR units from 4.6 to 4.65 um. The pole bench now fits these centres and radii at code 00 (extracted sampler, circuits of cc7a950):

| corner | stage 1 | stages 2 to 4 | radii |
|---|---|---|---|
| tt | 39.98 MHz | 40.04 to 40.43 MHz | 0.9253 to 0.9292 |
| ss_cold | 39.65 MHz | 39.21 to 39.81 MHz | 0.9264 to 0.9278 |
| ff_hot | 40.56 MHz | 39.55 to 40.09 MHz | 0.9227 to 0.9294 |

The stage1 bench of the sampler alone fits 40.48, 40.50 and 40.78 MHz at tt, ss_cold and ff_hot (build/fin_sampler). Code 11 sits about 1 MHz below code 00 on every stage, and its lowest centre is 38.50 MHz at ff_hot (pole_codes).
