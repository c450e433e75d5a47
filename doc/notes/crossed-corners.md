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

- At fs_cold stages 2 to 4 fit 36.0 to 37.3 MHz, below 38 MHz, while stage 1 holds 40.9 MHz. The rotation of stages 2 to 4 is 4.05 degrees per phase against the 4.5 degrees of 40 MHz, and the charge sharing of their rotating capacitors does not finish. This case stands in the pending list. What was traced is below.

### Tracing the fs_cold centres

We ran the pole deck of the crossed run at commit 241ccad by hand, with the stage-2 impulse moved to 5 ns and the rotating nodes of stage 2 saved. The differential voltage between the rotating capacitors cr0 and cr2 and the history nodes they share with in ph1 was read during the first phases after the impulse.

| run | left 100 ps after the rising edge | left 150 ps after | left 60 ps before the falling edge | sharing time constant |
|---|---|---|---|---|
| fs_cold | 46% | 17% | 2.5% | 40 to 49 ps |
| tt | 7% | 0.6% | 0.04% | about 20 ps |

- The phases at fs_cold rise in about 66 ps, because the pfets of the final drivers are slow, and fall in about 72 ps. They are above 1.2 V for 244 ps (264 ps at tt) and peak at 1.68 V.
- The 28 um rotation switches then share with a time constant about twice that of tt, and 2 to 3% of each share is left when the switch opens. How much of the 10% shortfall in rotation the unfinished share explains has not been computed.
- Stage 1 holds, because its own rotating capacitance (about 85 fF of MIM with Cx and the wiring) is less than two thirds of that of stages 2 to 4 and its mixer switches are 32 um.
- The same deck at fs with 1.8 V and 27 C fits 40.6 to 41.0 MHz for stages 2 to 4, so the case needs cold and the low supply as well as the fast nfets and slow pfets.
- With the stage 2 to 4 switches doubled to 56 um in a scratch copy, the same corner fits 47.1 to 47.5 MHz. The extra junction and overlap capacitance raises CR by more than the faster sharing gives back, so wider switches need CR retrimmed at every corner.

The mend is a faster rising phase edge at 1.62 V and -40 C (stronger pfets in the final drivers, at more clock power) or wider switches with a smaller CR MIM. Either changes the ss_cold and ff_hot centres of the locked corners, so it was left for the clock rework that the dump settling at ss_cold needs too.

- The noise estimate misses 7 dB at every hot crossed corner, as it does at ff_hot, because the LNTA alone reads 6.5 to 7.6 dB there and the back end adds about twice the source noise. It stands with the noise_figure row.
- Stage 1 moves by 3.2 MHz between ff_hot_rc_high (38.75 MHz) and ss_cold_rc_low (41.99 MHz), against the 3% that the plan allows between the crossed MIM and junction corners. Both lie within 38 to 42 MHz, but ss_cold_rc_low keeps only 0.01 MHz of margin.

The clock, lnta, gmcell and stage1 benches at the crossed corners are not run yet.
