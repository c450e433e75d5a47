.subckt csbpf ip qp in qn ph1 ph2 ph3 ph4 bw1 bw0 vss

* HISTORY CAPACITORS
* 4 pF sets the IF gain of 1.03 per mS of gm-cell and the kT/C share
xch0 ip vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch1 qp vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch2 in vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch3 qn vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ROTATING CAPACITORS
* About 280 fF of MIM plus the junctions and overlap of four 28 um switches on each top plate
* gives CH/CR near 12.7 with the node loads, a = 0.927, 40 MHz at 3.2 GS/s. Trimmed on the
* fitted centres of stages 2 to 4.
xcr0 cr0 vss sky130_fd_pr__cap_mim_m3_1 w=11.77 l=11.77
xcr1 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=11.77 l=11.77
xcr2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=11.77 l=11.77
xcr3 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=11.77 l=11.77

* ROTATION SWITCHES
* In phase k the rotating capacitor j shares with node j+k (ip qp in qn), so charge moves
* I+ to Q+ to I- to Q-. W = 28 um in two fingers keeps the sharing time constant near 35 ps
* at ss_cold, where the gate clears the switch threshold only about 30 ps after mid-supply.
* The rotating capacitor sits on the shared inner drain, so its junction does not grow.
xs01 cr0 ph1 qp vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs02 cr0 ph2 in vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs03 cr0 ph3 qn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs04 cr0 ph4 ip vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs11 cr1 ph1 in vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs12 cr1 ph2 qn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs13 cr1 ph3 ip vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs14 cr1 ph4 qp vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs21 cr2 ph1 qn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs22 cr2 ph2 ip vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs23 cr2 ph3 qp vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs24 cr2 ph4 in vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs31 cr3 ph1 ip vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs32 cr3 ph2 qp vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs33 cr3 ph3 in vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xs34 cr3 ph4 qn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16

* BANDWIDTH DUMP CAPACITORS
* Each bit dumps all four nodes at once, so I and Q lose alike and no image is added. bw1
* shares in ph1 and ph3, bw0 in ph2 and ph4. In the phase after each share the I+ and I-
* (Q+ and Q-) dumps of the bit are shorted, which clears their differential charge without a
* reference. Alternating the bits balances the phase lines and keeps the two losses independent.
xd1ip d1ip vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 57 fF with the switch junctions, 1.2% of loss per share
xd1qp d1qp vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xd1in d1in vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xd1qn d1qn vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xd0ip d0ip vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 $ 35 fF with the switch junctions, 0.6% per share
xd0qp d0qp vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
xd0in d0in vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
xd0qn d0qn vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25

* bit gates
* The bit gates are static, so they are made wide to take most of the dump resistance off the
* share switches, whose gates load the phase lines. The dump side sits on the inner drains.
xe1ip ip bw1 e1ip vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=7.83 as=5.22 pd=55.74 ps=37.16
xe1qp qp bw1 e1qp vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=7.83 as=5.22 pd=55.74 ps=37.16
xe1in in bw1 e1in vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=7.83 as=5.22 pd=55.74 ps=37.16
xe1qn qn bw1 e1qn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=7.83 as=5.22 pd=55.74 ps=37.16
xe0ip ip bw0 e0ip vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58
xe0qp qp bw0 e0qp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58
xe0in in bw0 e0in vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58
xe0qn qn bw0 e0qn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58

* bw1 share in ph1 and ph3
* 8 um with the 36 um bit gate gives a dump time constant near 33 ps at ss_cold (nodes at
* 0.70 V, gate at 1.62 V), a fifth of the time the phase is fully on there.
xa1ip e1ip ph1 d1ip vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1ip e1ip ph3 d1ip vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1qp e1qp ph1 d1qp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1qp e1qp ph3 d1qp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1in e1in ph1 d1in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1in e1in ph3 d1in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1qn e1qn ph1 d1qn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1qn e1qn ph3 d1qn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bw1 reset in ph2 and ph4
* Wider than the reset needs, so that ph2 and ph4 carry the same gate as ph1 and ph3
* (38 um per line).
xr1ia d1ip ph2 d1in vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr1ib d1ip ph4 d1in vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr1qa d1qp ph2 d1qn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr1qb d1qp ph4 d1qn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* bw0 share in ph2 and ph4
* 5 um with the 24 um bit gate, about 35 ps at ss_cold
xa0ip e0ip ph2 d0ip vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb0ip e0ip ph4 d0ip vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa0qp e0qp ph2 d0qp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb0qp e0qp ph4 d0qp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa0in e0in ph2 d0in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb0in e0in ph4 d0in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa0qn e0qn ph2 d0qn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb0qn e0qn ph4 d0qn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bw0 reset in ph3 and ph1
xr0ia d0ip ph3 d0in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr0ib d0ip ph1 d0in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr0qa d0qp ph3 d0qn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr0qb d0qp ph1 d0qn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRING
* history node routing to the switches and the gm-cells
cw0 ip vss 15f
cw1 qp vss 15f
cw2 in vss 15f
cw3 qn vss 15f
* rotating capacitor top plate to its four switches
cw4 cr0 vss 6f
cw5 cr1 vss 6f
cw6 cr2 vss 6f
cw7 cr3 vss 6f
* dump capacitor plate to its switches
cwd1ip d1ip vss 2f
cwd1qp d1qp vss 2f
cwd1in d1in vss 2f
cwd1qn d1qn vss 2f
cwd0ip d0ip vss 1f
cwd0qp d0qp vss 1f
cwd0in d0in vss 1f
cwd0qn d0qn vss 1f

.ends
