# Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise, .ac and kT/C. The noise bench (`model/noise_bench.py`, decks in `benches/noise/`) runs three small decks at the corner, with every block taken from the signoff netlist, and `model/noise.py` turns their densities into a noise figure.

## How it is built

Every contribution is referred to the complex current into the stage-1 history nodes, (I+ - I-) + j (Q+ - Q-), in the band of the wanted IF, and the noise factor is the total over the share of the source in the wanted band.

- The front deck holds the sampler in ph1, with the LNTA driving it and the stage-2 gm-cells loading it. Each history node returns to ground through a current sense and 1 nF, so the node currents are read at RF and IF alike. The source resistors are held at 290 K with `dtemp`.
- The differential LNTA output current is read at 760 MHz and at every odd harmonic up to the 15th, on the sideband that folds onto the wanted complex IF (k = 1, -3, 5, -7, ...). The 25% four-phase mixer weighs harmonic k by 1/k^2 of the fundamental, and the series above the 15th is added in closed form with the density of the 15th. Source noise from the harmonics counts as added noise.
- The node current noise of the sampler (common-mode inverters, switches, gm-cell inputs) is read at 40 MHz on both paths.
- The middle and last decks run a gm-cell pair into a CS-BPF stage, loaded by the next gm-cells or by the 100 fF outputs, for stages 2 and 3 and for stage 4. They give the node noise, the gm of the gm-cell and the node capacitance and conductance.
- Each charge share leaves kT Cs of charge variance on the node it ends and brings as much to the next node, with Cs = a (1 - a) C. A simulation of the sharing in the tests agrees with this within 10%.
- Stage k refers its noise to stage 1 through the gains gm Z of the stages before it, with Z = T / (C (1 - r)) at the pole centre, a set by the 40 MHz centre and r lowered by the node conductance.

Image-band noise and the noise of the mixer switches in series with the LNTA current are left out. The image band is rejected by the filters, and the switch noise drives only the high LNTA output impedance.

## First figures

On the first-cut LNTA the estimate reads 9.18 dB at tt, 7.62 dB at ss_cold and 11.93 dB at ff_hot (`signoff sim signoff/iniphase.toml noise`, schematic, at commit 9dc3591). The LNTA alone reads 7.42, 6.25 and 9.26 dB, close to the earlier scratch .noise runs of 7.3, 6.1 to 6.5 and 9.1 dB.

| share of the output noise at tt (%) | |
|---|---|
| source, wanted band | 12.1 |
| source, folded from harmonics | 0.4 |
| LNTA | 59.2 |
| stage 1 nodes and kT/C | 9.4 |
| stages 2 to 4 with their kT/C | 19.0 |

The back end (stage-1 nodes, kT/C and the later stages) adds 2.35 times the source noise, because the first-cut LNTA gives only about 27 mS per side, and the charge of the gm-cell stages gains only about 1.2 to 1.3 per stage. This alone would hold the chain at 5.3 dB with a noiseless LNTA. The back end falls with the square of the LNTA transconductance, so the front-end rework must raise it as well as lower the LNTA's own noise.
