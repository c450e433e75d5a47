# gm-cell shared bias and start-up

## Design

Each of the six gm-cells used to carry its own bias mirrors, gate and cascode replicas, start-up timer and boost path, about 40 of its 59 devices, and 84 chip ibias units hung on the shared ibias line. One block, gmbias (`ip/gmbias.spice`), now serves all six. Each cell keeps its tails, signal devices, cascodes, gate networks with their bypass switches, degeneration and common-mode inverters.

| line | drives | source in gmbias | decoupling |
|---|---|---|---|
| vtp | 12 pfet tails | 16 chip units into 16 local pfet units (160 uA) | 0.8 pF MIM to vdd |
| vtn | 12 nfet tails | 12 local nfet units fed from vtp (120 uA) | 0.8 pF MIM to vss |
| vbn | 12 nfet gates through 490 kohm | nfet replica above 3.16 kohm, 80 uA | 0.8 pF MIM to vdd |
| vbp | 12 pfet gates through 490 kohm | pfet replica below 4.19 kohm, 80 uA | 0.8 pF MIM to vss |
| vcn | 12 nfet cascodes | nfet replica above 8.70 kohm, 60 uA | 0.8 pF MIM to vdd |
| vcp | 12 pfet cascodes | pfet replica below 11.35 kohm, 60 uA, held at vss while lead is high | 0.8 pF MIM to vss |
| start, startb | 48 bypass switches | start logic | |

The replicas take their currents from two small lines of their own (vsp, fed by 16 chip units, and vsn), so they are ready a few ns after ibias while the tail lines still charge the gates of twelve tails each. Every gate and cascode line carries 0.8 pF of MIM. The cascode lines are decoupled to the rail that keeps the cascodes on during the supply ramp. Only 32 chip units now load ibias.

## Start-up

While start is high, the bypass switches tie every signal gate to its line, so the twelve coupling capacitors on each gate line are charged through the line. A replica with its degeneration resistor is a slow driver for that load. With 80 uA the pfet gate line has a time constant of about 100 ns at ss_cold. While lead is high, a second replica at five times the current and the same density joins each gate line. The boosted levels agree with the base levels within 7 mV (operating point with lead held high, tt and 1.62 V).

The release follows the settling of the lines rather than a fixed time. One nfet tail unit on vtn discharges a 0.2 pF timer from vdd, and a quarter copy of the pfet gate replica, on its own resistor, charges a 0.4 pF timer. Each timer runs only once its line carries current. The gates are released when both have run, and lead takes the boost off the lines 7 to 22 ns later (ff_hot to ss_cold), so the gates keep the boosted level and the step of the boost leaving reaches only the lines.

## Results

gmcell bench (commit 332ef83, schematic). power is the cell alone, and power share adds a sixth of gmbias. Start-up is the time from the end of the supply ramp until the output common mode of a cell on a gmbias with five more cells stays within 10 mV, and release is the time from the end of the ramp until start falls.

| corner | gm (mS) | rout (kohm) | cin (fF) | cout (fF) | power (mW) | power share (mW) | sat_margin_mv | release (ns) | start-up (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.374 | 211.6 | 154.9 | 122.9 | 0.616 | 0.852 | 112.7 | 64.4 | 73.0 |
| ss_cold | 1.425 | 321.6 | 146.7 | 128.5 | 0.455 | 0.658 | 25.5 | 79.2 | 95.0 |
| ff_hot | 1.285 | 133.6 | 166.3 | 117.5 | 0.825 | 1.093 | 66.2 | 54.2 | 77.5 |
| sf_cold | 1.498 | 293.4 | 145.3 | 119.4 | 0.453 | 0.655 | 36.4 | 75.1 | 84.0 |
| sf_hot | 1.253 | 188.7 | 155.9 | 122.5 | 0.746 | 1.012 | 73.3 | 60.9 | 70.3 |
| fs_cold | 1.493 | 225.8 | 154.5 | 127.7 | 0.496 | 0.702 | 84.1 | 70.0 | 80.4 |
| fs_hot | 1.231 | 131.4 | 165.7 | 128.7 | 0.807 | 1.074 | 89.2 | 57.6 | 95.8 |
| ff_low_supply | 1.253 | 132.7 | 168.7 | 136.3 | 0.549 | 0.762 | 48.6 | 55.1 | 89.9 |
| ss_cold_rc_low | 1.577 | 319.8 | 149.4 | 119.0 | 0.449 | 0.653 | 83.7 | 70.0 | 88.2 |
| ff_hot_rc_high | 1.203 | 128.3 | 159.2 | 135.4 | 0.834 | 1.100 | 54.3 | 62.2 | 65.5 |

At ff_low_supply the output common mode used to settle 440.8 ns after the ramp, because the fixed timer released the gates before the bias lines had settled (make crossed at 15a32c3). It now settles in 89.9 ns. gmbias draws 1.42 mW at tt, so the six cells and their bias take 5.11 mW, against 5.61 mW for six cells with their own bias (0.935 mW each, gmcell bench on the circuits of 014be14). The six cells and gmbias have 218 MOSFET instance lines where the six cells had 378.

## Chain start-up

startup bench (schematic with the extracted sampler; the last two rows through the crossed-corner configuration):

| corner | commit | stage-1 common mode | every stage | op shift |
|---|---|---|---|---|
| tt | 332ef83 | 27.1 ns | 70.2 ns | 1.2 mV |
| ss_cold | 332ef83 | 106.0 ns | 106.0 ns | 13.3 mV |
| ff_hot | 332ef83 | 24.3 ns | 70.9 ns | 3.0 mV |
| ff_low_supply | ad8d27b | 62.6 ns | 79.1 ns | 6.0 mV |
| ss_cold_rc_low | ad8d27b | 87.4 ns | 95.8 ns | 27.6 mV |

Commit ad8d27b differs from 332ef83 only in the cascode widths and sources, and it read 27.1, 106.0 and 24.3 ns for the stage-1 common mode at tt, ss_cold and ff_hot.

On the circuits of 014be14 the clean-clone run read 57.9, 95.5 and 49.6 ns for the stage-1 common mode. It is faster now at tt and ff_hot, but the row of 100 ns fails at ss_cold by 6 ns.

We traced the ss_cold case on scratch copies of the startup deck at ss_cold (schematic, extracted sampler):

| deck | stage-1 common mode |
|---|---|
| circuits of 014be14 | 95.5 ns |
| the same, with the gm-cells on a bias master of their own instead of the chip ibias | 104.5 ns |
| commit 370ef4c | 106.3 ns |
| the same, with the stage-2 gm-cells never bypassed | 104.1 ns |

In every deck but the first, the stage-1 common mode sits 10 to 17 mV below its final level between 90 and 105 ns after the ramp, while the LNTA top nodes recover from the release of the LNTA start-up bypass (about 72 ns after the ramp). With the old cells on the chip ibias, ibias sat 1 mV low until the old gm-cell release stepped it up by about 1.8 mV about 85 ns after the ramp, and that step lifted the stage-1 common mode out of its dip early. The old figure of 95.5 ns therefore rested on that step. gmbias keeps ibias within 0.1 mV of its final level from 40 ns after the ramp on, and the bypassed stage-2 gates cost about 2 ns more (106.3 against 104.1 ns). After the merge of the LNTA core replica the row failed at tt as well. Both were mended in the LNTA start-up (see the note on stage-1 start-up after the LNTA replica), and the gm-cells were left as they are. With the gm-cell gate lines held at their operating points by ideal sources in a scratch copy (ss_cold, en held low, circuits of 508cb4f), the stage-1 common mode moved by only 4 mV before the gm-cell release and overshot as much as before, so the drag of the gate lines on the stage-1 nodes is not what failed the row.

## Limit

The release looks at the bias lines, not at the inputs. The bench cell whose input common mode swings by up to 0.9 V between 25 and 130 ns after the start of the ramp is released while its input is still moving, and its gates then carry the rest of the swing and recover through 490 kohm. Its output common mode settles 484 ns after the end of the swing at tt, 567 ns at ss_cold and 736 ns at ff_hot (gmcell bench at 332ef83), against 231, 570 and 5 ns on the circuits of 014be14, whose fixed timer happened to release at other points of the swing. In the chain the inputs of the gm-cells are history nodes that settle before the release at every corner we ran.

## Failures on the way

- With the boost current sources of the pfet gate line behind a pfet switch, the switch passed only about 110 uA, and the boosted level sat 98 mV above the base level (operating point, tt). The switch is an nfet now.
- At ss_cold the pfet gate line sits near 0.47 V, where a regular pfet join switch with its gate at vss does not conduct. The boost then never reached the line. The join is an lvt nfet.
- Cutting the boost current in series moved the gate charge of the big boost devices onto the lines at the release (about 100 mV on vbp), and the boost source units leaving saturation kicked vsp, whose chip units pass the step to ibias and to the LNTA. The stage-1 common mode moved by 12 mV (startup bench, ss_cold, scratch copy). The boost replica is now a diode on its own node, which a transmission gate joins to the line, and its current sources are turned off at their gates.
- At 105 C a 32 um pfet series switch with its gate at vdd leaked 2.75 uA, and a pfet join from the idle boost node leaked 2.2 uA. The devices in series with them then sat in triode with that current, and the saturation print counted them. The series switches are gone, the join of the pfet gate line is an nfet alone, and every start-logic gate is at least 0.5 um long.
- The gm-cell testbench drove the input of its swing cell from the same VM reference as the start-up cell, so the 300 uA that the swing drew through the coupling capacitors moved that reference by up to 0.5 V. Each group of cells in the bench now has its own VM reference, bias master and gmbias, with five more cells on the same gmbias as in the chain.

## Cost in noise

The degeneration resistors are 8% larger for the gm window at ss_cold_rc_low (see the note on gm spread), so the gm at ff_hot fell from 1.33 to 1.28 mS and stages 3 and 4 count more. The noise estimate reads 7.22 dB at ff_hot and 5.71 dB at tt (noise bench at 332ef83, extracted sampler), against 7.15 and 5.65 dB on the circuits of 014be14. The pole bench at tt fits stages 2 to 4 at 40.07, 40.13 and 40.46 MHz, against 40.04, 40.11 and 40.43 MHz before.
