# LNTA input stack headroom

The input nfet and pfet of each side sit in one current path, with both sources on the input node. Their gate voltages come from a replica stack fed with 20 uA, so the sum of the two gate-source voltages must fit under the supply, less the drop of the pfet source that feeds the replica.

## What was seen

The first cut used nfet_01v8_lvt with its body on vss and a pfet_01v8 mirror rail. At ss_cold the replica gate node reached 1.52 V of the 1.62 V supply, the mirror source left saturation, and the core current fell from 0.55 mA (tt) to 0.34 mA.

## Cause

With the input node near 0.7 V, body effect raised the nfet threshold by more than 0.1 V. The pfet mirror rail (W=4, L=1) needed 1.34 V of gate drive at ss_cold, so its drain could not rise close to the supply.

## Fix

- Both input devices have their body on the input node. The nfet sits in an isolated well in deep nwell, and the well junctions are counted in the input wire load.
- The pfet gate is held at vss through its bias resistor, so only the nfet gate needs a replica voltage.
- The mirror rail uses pfet_01v8_lvt W=10 L=1 units, which stay saturated with about 0.15 V across them.

The core current at ss_cold is now about 0.43 mA against 0.57 mA at tt. The stack is still at its limit there, and a larger pfet would cost input capacitance.

The reworked core runs at 0.75 mA per side, and at ss_cold ngate rises to about 1.55 V. The replica sources are then 32 mV short of saturation (lnta testbench, schematic), as they were before the rework. Lower-drop sources (W=5, L=0.5) gave more current than the W=10, L=1 diode and raised the core current with it, and wider sources slow pbias at start-up. A fix needs either a lower core current density (more input capacitance) or a replica source with its own, lower-drop diode.
