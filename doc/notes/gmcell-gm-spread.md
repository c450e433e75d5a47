# gmcell: gm over corners

With fixed tail currents the bare signal devices gain about 17% of gm at ss_cold and lose about 18% at ff_hot (nfet plus pfet at the operating point, 2.64, 2.25 and 1.83 mS), because the mobility follows temperature. The pfet moves more than the nfet. A cell built on these alone cannot hold the 15% window at both corners.

We placed poly resistors between the sources of the two sides (res_high_po_5p73, now 745 ohm on the nfet side and 1843 ohm on the pfet side). This degenerates the differential gm towards 2/R. The resistor corner is high at ss_cold and low at ff_hot, which runs against the mobility, so the spread shrinks. With 689 and 1705 ohm the bench read 1.47, 1.43 and 1.33 mS at ss_cold, tt and ff_hot.

The crossed corners that pair the resistor and mobility the other way are the widest. With 689 and 1705 ohm, and the wider cascodes of a first headroom fix, ss_cold_rc_low read 1.656 mS, above the 1.61 mS of the 15% window, so the resistors went up by 8%. The bench now reads (commit 332ef83, schematic):

| corner | gm (mS) |
|---|---|
| tt | 1.374 |
| ss_cold | 1.425 |
| ff_hot | 1.285 |
| sf_cold | 1.498 |
| sf_hot | 1.253 |
| fs_cold | 1.493 |
| fs_hot | 1.231 |
| ff_low_supply | 1.253 |
| ss_cold_rc_low | 1.577 |
| ff_hot_rc_high | 1.203 |

Every corner lies within 1.19 to 1.61 mS, with 2% to spare at ss_cold_rc_low and 1% at ff_hot_rc_high.
