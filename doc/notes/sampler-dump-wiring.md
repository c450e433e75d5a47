# Stage 1 widening more than stages 2 to 4

## What was seen

With the dump path sized for ss_cold and the same dump plates in the sampler and in csbpf (3.9 and 3.25 um), the pole_codes bench at tt widened stage 1 by 14.7% at code 11, against 8.6 to 10.8% for stages 2 to 4 (build/codes_v2_tt, extracted sampler, circuits of a432d2b). At code 10 stage 1 lost about 1.7 times as much per share as the mean of stages 2 to 4. The sign-off run before the change already showed stage 1 at 15.0% against 11.6 to 12.6% (build/base_tree at 0ba97ed, same bench).

## Cause

The csbpf schematic gives each dump 2 fF (bw1) or 1 fF (bw0) of wire. In the extracted sampler each dump carries about 9 fF to ground and to the other dumps, and the I+ and I- dumps of a bit couple by 6.0 fF (bw1) and 1.8 fF (bw0), mostly along the two strips of their reset switch. The wider resets made the bw1 coupling grow from 4.2 fF. A coupling between the I+ and I- dumps sees twice the differential voltage during a share, so it counts twice in the loss. A single-path bench with these capacitances gave 1.85% per bw1 share and 1.08% per bw0 share, against 1.41% and 0.87% for csbpf.

## Fix

The sampler dump plates went to 2.6 um (bw1) and 2.55 um (bw0), which gives the loss per share of csbpf in the same bench. The pole_codes bench at tt now widens stage 1 by 3.5% (code 01), 7.6% (code 10) and 11.1% (code 11), against 10.6 and 11.0% for stages 2 and 3 at code 11 (build/codes_v3_tt, circuits of cc7a950).
