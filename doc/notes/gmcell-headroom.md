# gmcell: tail headroom at ss_cold

With the inverter gates tied to the input history nodes, the gate sits at VM, which is exactly the level where a CM inverter unit balances its own nfet and pfet at unit current density. At ss_cold (1.62 V, VM = 0.695 V) a 60 uA lvt nfet of W = 20, L = 1 needs 0.65 V of gate-source voltage, which leaves 45 mV for the nfet tail, and the pfet side is no better. Freeing 0.15 V for each tail would take devices of about 150 um by 1 um and over 1 pF of gate on every history node.

The cause is the shared gate. The nfet and pfet Vgs at useful current density add up to more than VDD minus two tails whenever the gate is pinned at VM.

We split the gates and couple each one to its input through a MIM capacitor (1 pF to the nfet, 1.5 pF to the pfet). A poly resistor of 490 kohm (see the input-loss note) sets each gate from a replica in the shared bias block, so the tail drains sit at a fixed I*R from their rail (about 0.25 V on the nfet side and 0.34 V on the pfet side at tt). With 490 kohm the high-pass corner is near 0.3 MHz, and the phase lost at 40 MHz is negligible. The margins of every device at every corner are in the note on cascode headroom.
