# Divider too slow at ss_cold

## What was seen

The first divider latch had three devices in each stack of its clocked inverters (enable, data and clock), so that en could disable the input stage during reset. At ss_cold the divider made one transition after en and then stopped, with both Q rails high. At tt the latch rails reached only 0.78 VDD of difference just before each clock edge.

## Cause

A three-high pfet stack at 1.62 V and -40 C could not pull a latch rail (about 45 fF of NAND3, next-latch and keeper gates) past mid-supply within one half period of 1.6 GHz. The biased keeper then finished the transition the wrong way.

## Fix

The enable devices were removed from the latch input stage, which is now a plain clocked inverter (3 um nfet, 6 um pfet, two high). Reset overpowers it instead, with a 4 um nfet on the true rail and an 8 um pfet on the complement rail. They only fight the I latch while en is low, and the phases are held low by the NAND3 enable input during that time. The latch difference one LO cycle after en rose to 0.91 VDD at tt and 0.97 VDD at ff_hot, and ss_cold now toggles in every en-position run.
