# gmcell: gm over corners

With fixed tail currents the bare signal devices gain about 17% of gm at ss_cold and lose about 18% at ff_hot (nfet plus pfet at the operating point, 2.64, 2.25 and 1.83 mS), because the mobility follows temperature. The pfet moves more than the nfet. A cell built on these alone cannot hold the 15% window at both corners.

We placed poly resistors between the sources of the two sides (about 0.7 kohm on the nfet side and 1.7 kohm on the pfet side, res_high_po). This degenerates the differential gm towards 2/R. The resistor corner is high at ss_cold and low at ff_hot, which runs against the mobility, so the spread shrinks. The bench reads 1.47, 1.43 and 1.33 mS at ss_cold, tt and ff_hot.

Note that ss_hot and ff_cold pair the resistor and mobility the other way, so those corners will show a wider spread than the three sign-off corners.
