# gm-cell shared bias and start-up

## Design

Each of the six gm-cells used to carry its own bias mirrors, gate and cascode replicas, start-up timer and boost path, about 40 of its 59 devices, and 84 chip ibias units hung on the shared ibias line. One block, gmbias (`ip/gmbias.spice`), now serves all six. Each cell keeps its tails, signal devices, cascodes, gate networks with their bypass switches, degeneration and common-mode inverters.

| line | drives | source in gmbias | decoupling |
|---|---|---|---|
| vtp | 12 pfet tails | 16 chip units into 16 local pfet units (160 uA) | 0.8 pF MIM to vdd |
| vtn | 12 nfet tails | 12 local nfet units fed from vtp (120 uA) | 0.8 pF MIM to vss |
| vbn | 12 nfet gates through 490 kohm | nfet replica above 3.16 kohm, 80 uA | 0.8 pF MIM to vdd |
| vbp | 12 pfet gates through 490 kohm | pfet replica below 4.19 kohm, 80 uA | 0.8 pF MIM to vss |
| vcn | 12 nfet cascodes | nfet replica above 8.95 kohm, 60 uA | 0.8 pF MIM to vdd |
| vcp | 12 pfet cascodes | pfet replica below 11.6 kohm, 60 uA | 0.8 pF MIM to vss |
| start, startb | 48 bypass switches | start logic | |

The replicas take their currents from two small lines of their own (vsp, fed by 16 chip units, and vsn), so they are ready a few ns after ibias while the tail lines still charge the gates of twelve tails each. Every gate and cascode line carries 0.8 pF of MIM. The cascode lines are decoupled to the rail that keeps the cascodes on during the supply ramp. Only 32 chip units now load ibias.

## Start-up

While start is high, the bypass switches tie every signal gate to its line, so the twelve coupling capacitors on each gate line are charged through the line. A replica with its degeneration resistor is a slow driver for that load. With 80 uA the pfet gate line has a time constant of about 100 ns at ss_cold. While lead is high, a second replica at five times the current and the same density joins each gate line. The boosted levels agree with the base levels within 7 mV (operating point with lead held high, tt and 1.62 V).

The release follows the settling of the lines rather than a fixed time. One nfet tail unit on vtn discharges a 0.2 pF timer from vdd, and a quarter copy of the pfet gate replica, on its own resistor, charges a 0.4 pF timer. Each timer runs only once its line carries current. The gates are released when both have run, and lead takes the boost off the lines about 15 ns later, so the gates keep the boosted level and the step of the boost leaving reaches only the lines.

## Failures on the way

- With the boost current sources of the pfet gate line behind a pfet switch, the switch passed only about 110 uA, and the boosted level sat 98 mV above the base level (operating point, tt). The switch is an nfet now.
- At ss_cold the pfet gate line sits near 0.47 V, where a regular pfet join switch with its gate at vss does not conduct. The boost then never reached the line. The join is an lvt nfet.
- Cutting the boost current in series moved the gate charge of the big boost devices onto the lines at the release (about 100 mV on vbp), and the boost source units leaving saturation kicked vsp, whose chip units pass the step to ibias and to the LNTA. The stage-1 common mode moved by 12 mV (startup bench, ss_cold, scratch copy). The boost replica is now a diode on its own node, which a transmission gate joins to the line, and its current sources are turned off at their gates.
- At 105 C a 32 um pfet series switch with its gate at vdd leaked 2.75 uA, and a pfet join from the idle boost node leaked 2.2 uA. The devices in series with them then sat in triode with that current, and the saturation print counted them. The series switches are gone, the join of the pfet gate line is an nfet alone, and every start-logic gate is at least 0.5 um long.
- The gm-cell testbench drove the input of its swing cell from the same VM reference as the start-up cell, so the 300 uA that the swing drew through the coupling capacitors moved that reference by up to 0.5 V. Each group of cells in the bench now has its own VM reference, bias master and gmbias, with five more cells on the same gmbias as in the chain.
