# gm-cell cascode headroom

## Estimate and the run that tested it

The third design review estimated from the kit's resistor values that the nfet cascodes of the gm-cell kept only about 75 mV of drain-source voltage at ss_cold, and about 50 mV with a -50 dBm tone on the outputs. res_high_po_0p35 is 589.99 ohm plus 1112.41 ohm per um, so the cascode source resistors of the old cell were 55.7 and 73.6 kohm at tt, where their comments said 47 and 62 kohm, and the 400 kohm gate resistors were 490 kohm.

No bench printed the margins, so we added them to the gmcell bench first. Two extra cells have their inputs at VM and their outputs held 35 mV per side off VM, one in each direction, which is about what a -50 dBm tone gives at the chain output (70 mV differential, more than the 50 mV that the block budget asks for). The bench prints the operating point of every device of both cells and of their bias, and `measure/gmcell.py` reports the least vds - vdsat of those that carry current as sat_margin_mv.

On the circuits of commit 014be14 (gmcell bench, scratch copy with the print added, schematic) the estimate was not confirmed in detail:

| corner | device | vds | vdsat | margin |
|---|---|---|---|---|
| ss_cold | nfet cascode, output 35 mV low | 0.155 V | 0.100 V | 55 mV |
| ss_cold | pfet cascode, output 35 mV high | 0.367 V | 0.163 V | 204 mV |
| ss_cold | pfet signal device | 0.211 V | 0.133 V | 79 mV |
| ss_cold | ibias unit of the pfet cascode replica (xu3) | 0.137 V | 0.204 V | -67 mV |
| sf_cold | xu3 | | | -63 mV |
| ff_low_supply | pfet cascode, output 35 mV high | 0.283 V | 0.274 V | 9 mV |
| ff_hot_rc_high | pfet cascode | | | 33 mV |

The nfet cascode source sat at 0.50 V at ss_cold, not at the 0.65 V of the estimate, because its replica ran at 9.3 uA and the resistor is below its typical value at -40 C. The real misses were elsewhere. The chip ibias unit that fed the pfet cascode replica went into triode at the cold corners, because the pfet cascode gate sits near 0.14 V there and the unit needs 0.2 V. At 105 C and 1.62 V the hot lvt pfet cascode needs 0.27 V of saturation voltage, and it had 0.28 V.

## Fix

- The pfet cascode is 1.5 times wider (90 um), drawn as two fingers on one inner drain, so its drain junction on the output shrinks while its gate overlap grows. This lowers its saturation voltage at ff_low_supply by about 40 mV.
- The pfet cascode source moved from 0.74 V to 0.68 V below vdd (tt), which gives the cascode and the sink of the pfet cascode line about 55 mV of the pfet signal device's drop.
- The nfet cascode source moved from 0.557 V to 0.522 V (tt), which gives the cascode 35 mV of the nfet signal device's drop.
- The cascode and gate-line sinks in the shared bias block are nfet units at half the tail density (W = 8, L = 1), so they need 0.08 V instead of the 0.2 V of a chip unit.
- The degeneration resistors went from 689 and 1705 ohm to 745 and 1843 ohm, because ss_cold_rc_low sat at the top of the 15% gm window.

A first try widened both cascodes twice, on one inner drain. It kept every cell device 57.8 mV or more from triode, but the gate overlap added about 20 fF to each history node (144.2 against 124.5 fF at tt, gmcell bench at ad8d27b), and the pole bench at tt moved stages 2 to 4 down by about 0.16 MHz. The nfet cascode did not need the width, and 90 um of pfet cascode is enough.

Every resistor comment now gives the kit's value from rcon + rsheet * l.

## Result

The least vds - vdsat over every current-carrying device of the two held cells and of the bias, with the outputs 35 mV per side off VM in both directions (gmcell bench, schematic; before on the circuits of 014be14 with the print added, after at commit 332ef83):

| corner | before | after |
|---|---|---|
| tt | 105.5 mV, nfet tail | 112.7 mV, nfet tail |
| ss_cold | -66.5 mV, cascode replica unit | 25.5 mV, pfet cascode sink in gmbias |
| ff_hot | 62.8 mV, nfet tail | 66.2 mV, nfet tail |
| sf_cold | -63.1 mV, cascode replica unit | 36.4 mV, pfet cascode sink in gmbias |
| sf_hot | 68.2 mV, nfet cascode | 73.3 mV, nfet cascode |
| fs_cold | 36.4 mV, pfet cascode | 84.1 mV, pfet cascode |
| fs_hot | 76.3 mV, pfet cascode | 89.2 mV, pfet cascode |
| ff_low_supply | 8.9 mV, pfet cascode | 48.6 mV, pfet cascode |
| ss_cold_rc_low | 2.3 mV, cascode replica unit | 83.7 mV, pfet tail |
| ff_hot_rc_high | 32.6 mV, pfet cascode | 54.3 mV, pfet cascode |

Over the ten corners the cell devices keep at least 48.6 mV (pfet cascode, ff_low_supply), 49.4 mV (pfet signal device, ff_low_supply), 50.2 mV (nfet cascode, sf_cold), 60.7 mV (nfet tail, ff_low_supply), 69.8 mV (nfet signal device, ff_low_supply) and 83.7 mV (pfet tail, ss_cold_rc_low). The least margin of all, 25.5 mV, belongs to the sink of the pfet cascode line in gmbias at ss_cold, where that line sits near 0.1 V.

The capacitances that the CS-BPF trim sees stay close to what they were (gmcell bench at 40 MHz; the output capacitance per history node from the differential impedance less the 4 pF load):

| corner | input before | input after | output before | output after |
|---|---|---|---|---|
| tt | 156.8 fF | 154.9 fF | 124.5 fF | 122.9 fF |
| ss_cold | 150.7 fF | 146.7 fF | 135.2 fF | 128.5 fF |
| ff_hot | 168.4 fF | 166.3 fF | 117.9 fF | 117.5 fF |
