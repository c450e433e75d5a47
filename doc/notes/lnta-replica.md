# LNTA core replica

The core of each side is set by one gate voltage, ngate, on the crossed-gate bias resistors. Its input node is AC-coupled, so it floats to the level where the nfet and pfet currents are equal, and ngate alone fixes the operating point. ngate therefore comes from a replica of one core side, which must carry a known fraction of the core current at every corner.

## What was seen

The earlier replica was twenty diode-connected stacks of a 3.73 um nfet over a 2.67 um pfet and a 2.53 kohm bottom resistor, fed with 400 uA from a pfet mirror. Those widths fall in other width bins of the kit's models than the core fingers (2.5 um nfet, 5 um pfet), the resistor was not 1/37.5 of the 96.5 ohm bottom load (3.62 kohm), and the replica drain sat on ngate while the core drain sits on its top load. The core current per side read 0.70, 0.49 and 0.92 mA at tt, ss_cold and ff_hot and 0.87 mA at fs_hot, while the replica units carried 0.75, 0.60 and 0.84 mA in core terms (lnta testbench, schematic, circuits of 014be14, runs build/base_l_*).

## Design

The replica is a quarter of one side, built from the core's own fingers and resistor units:

| device | core side | replica |
|---|---|---|
| input nfet, nfet_01v8_lvt L=0.15 | 56 fingers of 2.5 um | 14 fingers of 2.5 um |
| input pfet, pfet_01v8_lvt L=0.35 | 20 fingers of 5 um | 5 fingers of 5 um |
| top load, res_high_po_2p85 l=9 | one unit | four units in series |
| bottom load, res_high_po_2p85 l=2.25 | four units in parallel | one unit |

The replica nfet drain is on its own top load, as in the core, and its pfet gate is on vss. A five-transistor OTA closes the loop. It compares the node three units down the replica top load with a reference string of twelve units of the same resistor, which carries one copy of an nfet gm finger (cascoded as in the gm-stage reference), and drives ngate. At balance the replica carries four finger currents and each core side sixteen, so the core current follows the tracking reference of the gm-stage and the resistor corner cancels out of the ratio. The tap three units down keeps the loop gain below one above about 20 MHz, where the 1.55 kohm of the two crossed-gate resistors hides the ngate capacitance, and keeps the input pair out of triode at 1.62 V.

While early is high, three devices take over the start-up role of the old 400 uA replica source. A pfet switch diode-connects the replica, a 200 uA pfet mirror from the rail charges ngate, and an nfet switch pulls the reference node to vss, so the OTA pulls ngate up as well. All three are off in .op and .ac.

## Figures

The core current per side is exactly four times the replica current at every corner (0.656 against 0.164 mA at tt). The least saturation margin is that of the whole LNTA (lnta testbench, schematic, commit f7f0109, runs build/q_f_* and build/q_fx_*).

| corner | core current per side | sixteen finger currents | least saturation margin |
|---|---|---|---|
| tt | 0.657 mA | 0.648 mA | 153.5 mV (xgnref3) |
| ss_cold | 0.478 mA | 0.495 mA | 40.9 mV (xgpcopycas3) |
| ff_hot | 0.863 mA | 0.818 mA | 22.9 mV (xrepp) |
| sf_cold | 0.515 mA | | 38.6 mV (xgpcopycas3) |
| sf_hot | 0.746 mA | | 101.1 mV (xgncas3) |
| fs_cold | 0.561 mA | | 119.8 mV (xgpcopycas3) |
| fs_hot | 0.791 mA | | -41.8 mV (xrepp, xipp -41.1 mV) |
| ff_low_supply | 0.781 mA | | 25.2 mV (xrepp) |
| ss_cold_rc_low | 0.572 mA | | 26.0 mV (xotaout) |
| ff_hot_rc_high | 0.716 mA | | 7.4 mV (xrepp) |

The OTA leaves a systematic error of -3% at ss_cold and +5% at ff_hot against sixteen finger currents, because its pfet mirror output sits at 0.14 V (ss_cold) and its diode at 0.8 V. The core current at fs_hot fell from 0.87 to 0.79 mA, but the input pfet is still 41 mV into triode there, so the cause is mostly the pfet threshold and the bottom load (see the note on the input pfet in triode), not the current.

## Start-up

The replica loop is slower than the old diode stack. A first version without the start-up boost and with a 4 um input pair left the stage-1 common mode unsettled at 215 ns at ss_cold (startup testbench, scratch copy build/scr/tree_k15r11). In an LNTA-alone start-up run the reference node was the cause: it needs ncas and the gm-stage reference, which settle tens of nanoseconds after ngate, and until then the OTA pulled ngate down. With the boost and the reference switch the stage-1 common mode settles in 83.1 ns at ss_cold, every stage in 112.7 ns, and the levels end 12.6 mV from the operating point (startup testbench, extracted sampler, every other block schematic, commit f7f0109, run build/scr/tree_c1). That is 12 ns earlier than the 95.5 ns of the CI run at f73dba7. An earlier copy with the boost switch between the mirror and ngate, where the mirror idled at zero drain voltage, read 122.9 ns, with a 27 mV overshoot of the stage-1 common mode near 110 ns (scratch copy build/scr/tree_s1b), so the figure is sensitive to the start-up path and tt and ff_hot have not been run.
