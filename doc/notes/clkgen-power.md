# Clock power over its block budget

## What was seen

The plan gives the clock generator 14 mW at tt. The clock bench read 17.4 mW at tt before the dump path was resized (extracted sampler, circuits of 0ba97ed) and reads 19.2 mW now (circuits of cc7a950), 25.6 mW at ff_hot and 14.2 mW at ss_cold.

## Cause

Almost all of it is the four phase lines and their drivers. Each line carries 824 fF at tt, of which the 28 um rotation switches and the mixer take most, and the dump switches that settle at ss_cold added about 90 fF. The drivers and predrivers were scaled with the load to keep the edges and the gap (see the note on the phase gap).

## Decision

We keep the clock over its block budget, because the IP has room. The chain bench at tt reads 30.65 mW for the whole IP against the 36 mW row, against 28.75 mW before the change (build/fin_chain_tt, circuits of cc7a950). The same run reads 33.50 dB of gain (33.82 dB before) and 0.003 degrees of quadrature error.

## With the extracted wiring of stages 2 to 4

Carrying the sampler's extracted wiring into csbpf raised each line to 968 fF at tt, and the phase drivers and predrivers grew by about 30% so that the rotation shares still finish at ss_cold (see the note on the extracted csbpf wiring). The clock bench now reads 22.7 mW at tt, 30.4 mW at ff_hot and 17.0 mW at ss_cold, and the chain bench at tt reads 34.23 mW for the whole IP against the 36 mW row (circuits of 3582f31, scratch copy fin6).
