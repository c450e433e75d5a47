# gmcell: input loading and start-up bypass

Each gm-cell input is coupled to two split gates, and each gate took its bias through 40 kohm from a replica node. At 40 MHz the coupling capacitor is far below the resistor in impedance, so every gate resistor appears almost whole across the history node of the previous stage. The testbench read 42 uS of input conductance per input at tt, about 0.3% of charge lost per phase on a 4.3 pF node. That is more than the whole 0.25% per phase allowed at ff_hot.

For any RC bias network the conductance at 40 MHz is at least its conductance at DC, and the DC conductance sets how fast the gate bias settles. A linear network therefore cannot give both low loss and fast settling. We separated the two in time:

- The gate resistors are 490 kohm (res_high_po_0p35, l = 440 um, 589.99 ohm + 1112.41 ohm/um; they were first sized as 400 kohm from the sheet value alone). The testbench reads 4.05 uS per input at tt, 3.83 uS at ss_cold and 4.34 uS at ff_hot.
- A small lvt transmission gate bypasses each gate resistor while the start signal is asserted.
- Start came from a local timer in each cell. One 10 uA pfet unit from the tail master charged a MIM capacitor from the supply ramp on, and an inverter pair turned the bypass off when the timer node crossed mid-supply. With 1.7 pF this was about 165 ns after the ramp at tt. Start now comes from the shared bias block, where it follows the settling of the bias lines (see the note on the shared bias).
- While start is asserted, a boost replica on each gate bias line holds vbn and vbp near their final levels against the charge drawn by the coupling capacitors. It runs at five times the current of the line's replica in the shared block, where it had twice the current of a cell's own replica.

At the operating point the bypass and the boost replicas are off in every .op, .ac and settled transient and draw no current.

## Failures met on the way

- With the boost diodes wired straight to vbn and vbp and only their current sources switched, the diodes shared the normal replica current and moved both gate levels. Power fell from 0.79 to 0.61 mW. Each boost diode now has its own drain switch.
- With regular-threshold bypass devices the nfet gates, near 1.0 V at ss_cold with a 1.62 V supply, fell between the two thresholds. Neither device conducted, and the nfet gate stayed 0.11 V short of its bias after the timer ended. The bypass devices are now lvt.
- Shortening the tails and local units to L = 0.5 would have cut the tail line charge by four, but the tails lost current at their low drain voltage (0.61 mW, 1.33 mS at tt). We kept L = 1.

## Remaining limits in the per-cell bias

The following held while each cell had its own bias. The tail mirror lines slewed at 20 uA into about 2 pF each, and the nfet tail line was only fully up about 80 ns after the ramp at tt. When the bypass opened, it stepped the gate levels by up to 25 mV, which moved the output common mode by a few mV. The 10 mV settling time in the testbench was set by these two effects. A supply ramp slower than about 150 ns ended the timer before the supply was up, and the gates then settled with the 490 kohm time constant (about 0.6 us).

The timers of the shared block run only once the nfet tail line and the pfet gate line carry current, so a slow supply ramp no longer ends them early. A supply dip still does not retrigger them unless it discharges the timer capacitors.
