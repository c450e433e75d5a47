# Crossed corners

`make crossed` runs the lnta, gmcell, clock, pole and noise benches of the chain and the stage1 bench of the sampler once at seven corners outside the sign-off, and writes its results to a note of its own. The first run started at commit 04e4fab (extracted sampler, every other block as schematic) and was stopped after about 35 minutes, to free the machine for a whole sign-off run. By then the pole and noise benches had finished at every crossed corner. The clock bench had finished at none, and the lnta, gmcell and stage1 benches had not started. The table below is typed from the run folders of that run, because the generator did not reach its last step.

| corner | process, supply, temperature, R and C | stage centres 1 to 4 (MHz) | radii | noise estimate (dB) | LNTA alone (dB) |
|---|---|---|---|---|---|
| sf_cold | sf, 1.62 V, -40 C, typical | 38.98, 39.21, 39.26, 39.43 | 0.9275 to 0.9304 | 5.98 | 5.05 |
| sf_hot | sf, 1.98 V, 105 C, typical | 39.16, 39.07, 39.12, 39.45 | 0.9263 to 0.9304 | **8.97** | 7.10 |
| fs_cold | fs, 1.62 V, -40 C, typical | 40.92, **35.99, 36.36, 37.34** | 0.9220 to 0.9263 | 5.28 | 4.44 |
| fs_hot | fs, 1.98 V, 105 C, typical | 40.92, 40.35, 40.40, 40.85 | 0.9229 to 0.9281 | **8.42** | 6.58 |
| ff_low_supply | ff, 1.62 V, 105 C, low | 41.20, 39.51, 39.56, 40.09 | 0.9215 to 0.9289 | **9.68** | 7.63 |
| ss_cold_rc_low | ss, 1.62 V, -40 C, low | 41.99, 40.20, 40.30, 40.50 | 0.9217 to 0.9275 | 6.32 | 5.45 |
| ff_hot_rc_high | ff, 1.98 V, 105 C, high | 38.75, 39.37, 39.41, 39.78 | 0.9271 to 0.9298 | **8.76** | 6.52 |

## What fails

- At fs_cold stages 2 to 4 fit 36.0 to 37.3 MHz, below 38 MHz, while stage 1 holds 40.9 MHz. The cause has not been traced. Fast nfets and slow pfets at 1.62 V and -40 C give the phase drivers their slowest rising edge against the fastest switches, so unfinished sharing in the 28 um rotation switches is the first suspect, but the sampler's switches see the same phases and hold. This case stands in the pending list.
- The noise estimate misses 7 dB at every hot crossed corner, as it does at ff_hot, because the LNTA alone reads 6.5 to 7.6 dB there and the back end adds about twice the source noise. It stands with the noise_figure row.
- Stage 1 moves by 3.2 MHz between ff_hot_rc_high (38.75 MHz) and ss_cold_rc_low (41.99 MHz), against the 3% that the plan allows between the crossed MIM and junction corners. Both lie within 38 to 42 MHz, but ss_cold_rc_low keeps only 0.01 MHz of margin.

The clock, lnta, gmcell and stage1 benches at the crossed corners are not run yet.
