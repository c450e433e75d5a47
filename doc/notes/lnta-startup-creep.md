# Stage-1 start-up after the LNTA replica

The LNTA holds its gm-stage gates on their references until its core has stopped creeping back from the early phase, about 160 ns after the ramp at ss_cold. The crossed gates are released with early, start falls through three inverters, every gm gate carries a half-size dummy of its bypass switch, and the replica reference copies a gm finger of its own instead of the gm-stage reference node ngm. With these changes the stage-1 common mode settles in 70.5 ns at tt, 87.4 ns at ss_cold and 63.8 ns at ff_hot, and in 55.1 to 87.8 ns at the seven crossed corners (startup testbench at commit de0cc77, schematic with the extracted sampler).

## What was seen

With the LNTA core replica and the shared gm-cell bias merged (508cb4f), the stage-1 common mode settled 113.1 ns after the ramp at ss_cold, against the 100 ns of the project row. The row had not been run at tt with the replica LNTA. A scratch copy of the startup testbench on the circuits of 508cb4f read 134.9 ns there, so the row failed at tt as well.

At ss_cold the stage-1 common mode came up from a 285 mV dip at 60 ns (absolute time, the ramp ends at 20 ns), passed its final level at about 105 ns, overshot by 16 mV at 110 ns and stayed 9 to 14 mV high until 150 ns. At tt it overshot by 29 mV at 110 ns.

## How we traced it

We ran scratch copies of the startup testbench with en held low and the LNTA and gm-bias nodes saved. With en low the four stage-1 nodes are joined and a run takes 5 minutes instead of 25. On the circuits of 508cb4f this copy read 128.2 ns at ss_cold and 135.0 ns at tt against 113.1 and 134.9 ns for the clocked testbench, so it is pessimistic at ss_cold but shows the same overshoot. At ss_cold the four joined stage-1 nodes hold about 2.3 mS together, so 1 uA of LNTA output imbalance per side moves the common mode by about 0.9 mV.

- The drag of the gm-cell gate lines is not the cause. With vbp and vbn held at their operating points by ideal sources (a diagnostic only), the stage-1 common mode read -21.5 mV at 100 ns against -25.8 mV, and the same overshoot of 17.6 mV at 110 ns.
- The core top nodes creep. After early falls (about 62 ns at ss_cold) the DC blocks are overcharged (rfp 48 mV high at 60 ns), and the top nodes sit 30 mV high at 100 ns and need another 100 ns to return. While start is high the gm-stage gates sit on their references and the outputs stay balanced. Once start falls, the nfet gm gates follow the creep through 0.65 pF and 6.3 kohm (about 5 ns). At ss_cold they sat 2.2 to 2.4 mV low from 110 to 130 ns, and the nfet gm stage carried 15 uA less per side.
- The crossed-gate bypass kicked the core at the release of start. Its 8 um pfet put about 3 mV on the crossed gates, the top nodes stepped down by 17 mV, and the nfet gm gates followed by 15 mV (80 uA per side for a few ns).
- A single inverter on the start timer took about 15 ns to fall at ss_cold. The weakening bypass let the gm gates drift off their references before they were free.
- The creeping top nodes drive their coupling current through the gm gate networks into ngm. The replica reference followed ngm (0.3 mV at ss_cold, 1 mV at tt) about ten times over in vref, so ngate and the core current moved with it and the creep lasted about 40 ns longer. At tt ngate sat 5 mV low at 115 ns.
- The nfet gm bypass switches and their dummies also inject at the release, but the nfet gate network recovers in about 5 ns. The pfet gm gates, with 2.1 pF of coupling, took about 35 ns to recover from a 2 mV injection.

## Steps

Scratch copies with en held low (schematic, extracted sampler). The figure is the stage-1 common mode settling time that the project measurement reads from these runs.

| step | ss_cold | tt |
|---|---|---|
| circuits of 508cb4f | 128.2 ns | 135.0 ns |
| ideal gm-cell gate lines (diagnostic) | 128.2 ns | |
| start timer at 1.3 pF | 130.8 ns | |
| crossed-gate bypass released with early | 134.5 ns | |
| as above, start through three inverters | 134.3 ns | |
| as above, start timer at 1.55 pF (start falls at about 140 ns) | 145.2 ns | |
| as above, half-size dummies on all four gm gates | 87.9 ns | 137.4 ns |
| as above, replica reference on a finger of its own | 88.3 ns | 120.1 ns |
| as above, start timer at 2.0 pF | 88.3 ns | 71.4 ns |
| as above, without the dummies on the nfet gm gates | 88.3 ns | |

With the timer at 1.55 pF, start fell at about 118 ns at tt, while the top nodes there were still 48 mV high and falling by 0.9 mV per ns. The dummies on the nfet gm gates kept the step at the release of start at 2 mV against 5 mV at ss_cold. They added about 6 fF to each nfet gm gate and took 1.2% of the LNTA gm and 0.03 dB of noise figure at ff_hot (lnta and noise testbenches), so they were first left out, and then taken for ff_low_supply (below).

| signal | ss_cold | tt |
|---|---|---|
| early falls | 62 ns | 48 ns |
| gm-cell start falls | 98 ns | 88 ns |
| LNTA start falls | 180 ns | 145 ns |

## ff_low_supply

Without the dummies on the nfet gm gates (commit 37e8fe0) the startup testbench at ff_low_supply, run through the crossed-corner configuration, read 112.3 ns. There start falls at about 123 ns (absolute time), while the top nodes still creep down by about 1 mV per ns. The release stepped the nfet gm gates down by 4.7 mV, and the stage-1 common mode rose to 11.2 mV above its final level at 132 ns. With half-size dummies on the nfet gm gates the step was 1.5 mV, the peak 7.8 mV, and the same deck read 57.4 ns (scratch copies of the testbench deck with the LNTA nodes saved, build/scr/fls0 and fls1). The dummies are taken.

## Results

startup testbench at commit de0cc77 (schematic with the extracted sampler; the crossed corners through the crossed-corner configuration, `signoff sim signoff/crossed/crossed_chain.toml startup --corner C`):

| corner | stage-1 common mode | every stage | op shift |
|---|---|---|---|
| tt | 70.5 ns | 71.9 ns | 1.4 mV |
| ss_cold | 87.4 ns | 104.4 ns | 16.7 mV |
| ff_hot | 63.8 ns | 69.5 ns | 2.9 mV |
| sf_cold | 78.0 ns | 78.3 ns | 7.2 mV |
| sf_hot | 79.4 ns | 79.4 ns | 2.3 mV |
| fs_cold | 87.8 ns | 87.8 ns | 8.7 mV |
| fs_hot | 79.4 ns | 79.9 ns | 4.2 mV |
| ff_low_supply | 55.1 ns | 75.1 ns | 6.0 mV |
| ss_cold_rc_low | 78.7 ns | 92.9 ns | 27.3 mV |
| ff_hot_rc_high | 85.1 ns | 85.1 ns | 1.1 mV |

At ss_cold the figure is now set by the recovery from the dip at 60 ns, and the release of start at about 180 ns moves the stage-1 common mode by about 5 mV. At tt it is set by an overshoot of 10 mV at 90 ns. The dip comes from the end of the early phase. While the top loads are shorted, the DC blocks finish their charge, the core current falls from about 3 mA to 0.5 mA per side, and the top nodes rise by about 330 mV in 7 ns. The nfet gm gates follow through 0.65 pF in spite of their bypass and carry up to 800 uA more per side for a few ns.

lnta testbench at bfe7c9d against 508cb4f (schematic):

| corner | gm (mS) | return loss (dB) | noise figure (dB) | sat_margin_mv | power (mW) |
|---|---|---|---|---|---|
| tt | 55.49, was 55.49 | 38.08, was 38.08 | 4.633, was 4.633 | 153.5, was 153.5 | 5.12, was 5.05 |
| ss_cold | 47.16, was 47.16 | 23.17, was 23.17 | 3.875, was 3.875 | 40.9, was 40.9 | 3.48, was 3.43 |
| ff_hot | 46.67, was 46.68 | 21.75, was 21.75 | 5.670, was 5.669 | 22.9, was 22.9 | 7.21, was 7.11 |

The power is the five mirror units of the replica finger reference. The start timer capacitor grows from 0.94 to 2.0 pF.

With the dummies on the nfet gm gates as well (lnta testbench at de0cc77, run build/chk/b): gm 54.81, 46.58 and 46.19 mS, return loss 37.81, 23.37 and 21.63 dB, noise figure alone 4.642, 3.884 and 5.681 dB, sat_margin_mv 153.5, 40.9 and 22.9 at tt, ss_cold and ff_hot; the chain noise estimate reads 6.88 dB at ff_hot (noise bench, same run).
