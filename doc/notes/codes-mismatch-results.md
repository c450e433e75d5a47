# Bandwidth codes on mismatch samples

`make codes CODE_CORNERS=ss_cold CODE_JOBS=2` ran the image benches of codes 01, 10 and 11 on four mismatch samples at ss_cold, the corner where the code shares settle least. The circuits were those of commit 241ccad, before the fourth LNTA noise attempt, with the sampler extracted from its layout and every other block as schematic. The figures below are typed from the logs of that run (build/codes). The code benches read one IF period of window, where the specification's tone figures use four. The same target ran at tt and ff_hot afterwards on the circuits of commit 975ff24, which has the LNTA of the fourth noise attempt (`make codes CODE_CORNERS=tt CODE_JOBS=4`, and the same for ff_hot). The ss_cold samples were not run again on that LNTA.

| sample | code 01 (dB) | code 10 (dB) | code 11 (dB) | stage-1 common mode (V) |
|---|---|---|---|---|
| 1 | 30.49 | 29.27 | 28.48 | 0.667 |
| 2 | 28.32 | 27.03 | 26.23 | 0.670 |
| 3 | 26.74 | 25.56 | **24.89** | 0.656 |
| 4 | 28.66 | 27.33 | 26.51 | 0.667 |

Code 11 misses 25 dB on sample 3 by 0.11 dB. The same sample is also the weakest at codes 01 and 10, and about 1.7 dB below the mean at every code, so the loss comes from the sample's mismatch, not from the code. The nominal sample read 27.66 dB at code 11 on the same circuits. On the mean of the four samples, code 10 costs 1.2 dB against code 01 and code 11 another 0.8 dB. Code 11 keeps 1.5 dB of margin on its mean (26.53 dB), about one standard deviation of these samples (1.48 dB).

At tt and ff_hot every code holds 25 dB on every sample (build/codes logs of commit 975ff24).

| sample | tt code 01 | tt code 10 | tt code 11 | ff_hot code 01 | ff_hot code 10 | ff_hot code 11 |
|---|---|---|---|---|---|---|
| 1 | 28.43 | 27.25 | 26.22 | 27.93 | 26.86 | 25.87 |
| 2 | 30.18 | 29.14 | 28.02 | 29.83 | 28.76 | 27.66 |
| 3 | 28.96 | 27.80 | 26.75 | 28.74 | 27.60 | 26.55 |
| 4 | 28.77 | 27.46 | 26.42 | 29.25 | 28.00 | 26.94 |

The figures are in dB. The stage-1 common mode stayed within 0.743 to 0.754 V at tt and 0.843 to 0.852 V at ff_hot. Code 11 keeps 1.2 dB of margin on its weakest sample at tt and 0.9 dB at ff_hot, so ss_cold is the corner that binds.


## After the dump rework

The image bench of code 11 ran again at ss_cold on the nominal sample and four mismatch samples, once on the circuits of 0ba97ed and once on those of cc7a950, whose dump shares settle at ss_cold (`signoff sim signoff/iniphase.toml image_code11 --corner ss_cold --samples 4`, runs build/base_tree/build/img11_ss_mm and build/fin_img11_ss_mm, extracted sampler).

| sample | 0ba97ed (dB) | cc7a950 (dB) | stage-1 common mode (V) |
|---|---|---|---|
| nominal | 27.89 | 27.59 | 0.666 |
| 1 | 26.23 | 26.53 | 0.660 |
| 2 | 30.02 | 31.05 | 0.649 |
| 3 | 27.71 | 27.52 | 0.653 |
| 4 | 25.51 | **25.05** | 0.665 |

Every sample holds 25 dB, but sample 4 keeps only 0.05 dB of margin, against 0.51 dB before. The settled shares lose more at ss_cold than the unfinished ones did (1.44% against 1.34% per bw1 share and 0.90% against 0.67% per bw0 share in the single-path bench of the note on ss_cold dump settling), which widens code 11 there. The samples also moved in both directions by up to 1 dB, so the change cannot be read from the widening alone.

## On the circuits of the CI run at f73dba7

`make codes` ran again at commit 0888a0c, whose circuits are those of the clean-clone CI run at f73dba7: the resized dump path, the LNTA with the stronger bottom drive and the merged parallel units (three `make codes CODE_CORNERS=<corner> CODE_JOBS=3` at once, logs in build/codes). Every code holds 25 dB on every sample at every corner. The figures are image rejection in dB, extracted sampler, every other block schematic.

| code | tt, samples 1 to 4 | ss_cold, samples 1 to 4 | ff_hot, samples 1 to 4 |
|---|---|---|---|
| 01 | 31.75, 30.04, 29.60, 28.75 | 32.31, 31.73, 30.64, 28.59 | 31.45, 29.54, 28.89, 29.19 |
| 10 | 30.45, 29.20, 28.74, 27.80 | 30.88, 30.89, 29.69, 27.68 | 30.22, 28.68, 28.05, 28.21 |
| 11 | 29.26, 28.27, 27.82, 26.88 | 29.46, 29.80, 28.64, 26.69 | 29.08, 27.81, 27.18, 27.28 |

Code 11 keeps 1.69 dB of margin on its weakest sample (sample 4 at ss_cold), and the nominal sample reads 27.52, 27.59 and 27.26 dB. Since the parallel units are written as one instance each, a sample draws one mismatch value per merged instance, so these samples are not the same draws as those of the earlier records above, where the weakest sample read 25.05 dB at ss_cold after the dump rework. The stage-1 common mode stayed within 0.746 to 0.769 V at tt, 0.655 to 0.692 V at ss_cold and 0.846 to 0.863 V at ff_hot.

## With the extracted csbpf wiring

`make codes CODE_JOBS=4` ran codes 01, 10 and 11 on four mismatch samples at every corner on the circuits of commit 5a5a6fe: csbpf with the wiring of the sampler's extraction and its retrimmed CR and dump plates, the stronger phase drivers, the LNTA core replica of the seventh noise attempt and the shared gm-cell bias. The sampler is extracted from its layout and every other block is schematic. The figures are typed from the post logs of that run (build/codes).

| corner | sample | code 01 (dB) | code 10 (dB) | code 11 (dB) | stage-1 common mode at code 11 (V) |
|---|---|---|---|---|---|
| tt | 1 | 30.31 | 29.14 | 28.16 | 0.754 |
| tt | 2 | 29.12 | 27.99 | 26.99 | 0.765 |
| tt | 3 | 29.16 | 28.06 | 27.10 | 0.753 |
| tt | 4 | 29.47 | 28.33 | 27.40 | 0.740 |
| ss_cold | 1 | 29.94 | 28.68 | 27.65 | 0.668 |
| ss_cold | 2 | 29.53 | 28.42 | 27.40 | 0.685 |
| ss_cold | 3 | 29.88 | 28.76 | 27.77 | 0.665 |
| ss_cold | 4 | 29.36 | 28.12 | 27.17 | 0.643 |
| ff_hot | 1 | 29.96 | 28.81 | 27.82 | 0.852 |
| ff_hot | 2 | 28.54 | 27.42 | 26.42 | 0.862 |
| ff_hot | 3 | 28.43 | 27.35 | 26.40 | 0.852 |
| ff_hot | 4 | 29.01 | 27.91 | 26.99 | 0.841 |

Every code holds 25 dB on every sample at every corner. The weakest is code 11 on sample 3 at ff_hot, 26.40 dB, so ff_hot now binds by about 0.8 dB against ss_cold. A sample number does not name the same draw as in the runs above, because the device lists of csbpf, the gm-cells and the LNTA changed.
