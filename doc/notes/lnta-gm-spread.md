# LNTA transconductance over corners

The LNTA must give 40 mS per side from the port voltage to the output current, within 15% at every corner. The core turns the input into a voltage on the 720 ohm top load, and the nfet gm fingers, biased by mirrors from ibias, turn it back into current.

## What was seen

The reworked LNTA gives 39.7 mS at tt and 39.6 mS at ss_cold, but 27.6 mS at ff_hot (lnta testbench, schematic), 31% below 40 mS.

## Cause

The gain is the product of the core gain to the top node and the gm of the gm-stage fingers, and both fall at ff_hot. The top-node gain falls by about 20% (8.6 against 10.7 at tt), because the poly load is at its low corner and the input nfet has less gm at 105 C for the same current. The gm-stage fingers run at a fixed current, so their gm falls with absolute temperature, about 10% more. At ss_cold the two effects turn the other way but the top-node pole, lower with the high resistor corner, takes most of the gain back.

Source degeneration of the nfet gm fingers (about 0.76 kohm each, gm times R near 0.5, fourteen fingers) did not help. It gave 28.8 mS at tt and 19.9 mS at ff_hot, the same 30% loss, because the loss comes mostly from the core.

## Options

- Bias the gm-stage reference with a current that rises with absolute temperature and falls with the poly sheet resistance (a PTAT current over a resistor of the load type), so that the product of load and gm holds. This needs a reference cell beyond a plain mirror of ibias.
- Centre the gain higher. Scaling the present figures, twelve gm fingers would give about 48, 48 and 33 mS, outside the band at both ends, so centring alone is not enough.

## Tracking reference (third noise attempt)

The gm-stage reference current now comes from a cell fed by 20 uA of the mirror rail. One nfet_01v8_lvt unit (W=4, L=1) is diode-connected, eight more share its gate with their sources on a 3.9 kohm poly resistor, and their drain current (about 30 uA at tt) is mirrored to the reference. The difference of the two gate-source voltages rises with temperature and the resistor falls at the low corner, so the current rises at ff_hot and falls at ss_cold. With the gm fingers shortened to L=0.15 (moderate inversion), the gm of one finger holds within 4% over the corners.

| corner | finger current | finger gm | LNTA gm per side |
|---|---|---|---|
| tt | 41 uA | 0.72 mS | 49.6 mS |
| ss_cold | 31 uA | 0.70 mS | 43.4 mS |
| ff_hot | 52 uA | 0.71 mS | 39.9 mS |

The figures are from the lnta testbench (schematic, run build/w02). The remaining spread (ff_hot 20% below tt) is now in the core, whose top node is set mostly by its capacitance and whose gain falls with the input pair's gm at 105 C. The gm is centred above 40 mS on purpose, because the back end of the chain falls with its square (see the note on LNTA noise), so tt sits above the 46 mS of the 15% band.
