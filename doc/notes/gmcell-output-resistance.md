# gmcell: output resistance of the signal devices

The first cut with L = 1 and L = 3 signal devices and no cascode gave 5 to 14 uS of output conductance per device at ff_hot. Together with the CM inverters this put the net differential output resistance below the 100 kohm that the ff_hot charge-loss budget allows, and the gm needed about 130 uA per side, which raised the conductance further.

Intrinsic gain was the limit. The ratio of gm to output conductance needed is about 100 at ff_hot and a single long device gives about 55.

We added an nfet and a pfet cascode (lvt, L = 0.5 and L = 0.7) between each signal device and the output. The signal devices could then be short (L = 0.3 and 0.5), which also cut the gate area and the input capacitance. The remaining differential conductance is mostly the output conductance of the four CM inverter units on each node. With the first cascodes (W = 30 and 60) the bench read 208 kohm at tt and 133 kohm at ff_hot. The pfet cascode is now 90 um wide for its headroom (see the note on cascode headroom), and the bench reads 211.6 kohm at tt, 321.6 kohm at ss_cold and 133.6 kohm at ff_hot, with 128.3 kohm at ff_hot_rc_high the least over the crossed corners (commit 332ef83, schematic).
