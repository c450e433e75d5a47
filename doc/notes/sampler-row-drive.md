# Drive of the stage-1 row

## What was seen

The stage1 bench of the drawn sampler drove its phases from ideal pulses with 80 ps edges and 16 ps gaps, about what the clock generator gives at tt, at every corner. The stage-1 centre depends on how far the charge sharing finishes, and at ss_cold the generator gives slower edges and gaps of about 34 ps, so the ss_cold figure did not see ss_cold phases.

## Fix

The bench now includes the clock generator of the chain, driven by the 1.6 GHz clock of the chain benches, and loads its phase lines as the chain does: the sampler, stage 2 on the outputs of the stage-2 gm-cells, stages 3 and 4 with their nodes held at VM, and 110 fF of clock trunk on each phase. With the pulses the bench read 40.41, 40.47 and 40.72 MHz at tt, ss_cold and ff_hot (CI run at bc84626). With the clock generator and the met2 phase buses it read 40.28 MHz at ss_cold (one `signoff sim` run on the circuits of 6723c1a with the new bench), and with the met4 phase buses 40.56, 40.28 and 41.23 MHz (`.ci/run` at 7b3b188, extracted sampler). A run takes about 45 s on one core.

At the crossed corners the same bench reads 39.28 to 42.57 MHz, and ss_cold_rc_low still lies above 42 MHz (make crossed at ac4fcea, against 42.79 MHz with the pulses at de0cc77).
