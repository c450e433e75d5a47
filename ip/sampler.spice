.subckt sampler inp inn ph1 ph2 ph3 ph4 bw1 bw0 ip qp in qn vdd vss

* MIXER
* 32 um keeps Ron under 100 ohm at ss_cold with the nodes at VM. The p side visits I+ Q+ I- Q-
* in ph1 to ph4, the n side the opposite nodes, so the LNTA current is commutated differentially.
* Four fingers with the LNTA node on the two inner drains halve its junction area.
xm1p inp ph1 ip vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm2p inp ph2 qp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm3p inp ph3 in vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm4p inp ph4 qn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm1n inn ph1 in vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm2n inn ph2 qn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm3n inn ph3 ip vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm4n inn ph4 qp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* COMMON-MODE HOLD
* Charge rotation keeps the common-mode charge, so each node needs its own hold. Five units
* diode-connected and five cross-coupled from the opposite node give about 1 mS of
* common-mode conductance per node (4 ns), enough to absorb the LNTA n/p imbalance while its
* biases start, and cancel to the output conductance differentially.
xcdnip ip ip vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdpip ip ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdnqp qp qp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdpqp qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdnin in in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdpin in in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdnqn qn qn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcdpqn qn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccnip ip in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccpip ip in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccnin in ip vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccpin in ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccnqp qp qn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccpqp qp qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccnqn qn qp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xccpqn qn qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* HISTORY CAPACITORS
* 4 pF sets the IF gain of 1.03 per mS of gm-cell and the kT/C share. Each is four 22.2 um
* units of the drawn common-centroid array, whose shorted dummy ring is left out.
xch0a ip vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch0b ip vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch0c ip vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch0d ip vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1a qp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1b qp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1c qp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch1d qp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2a in vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2b in vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2c in vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch2d in vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3a qn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3b qn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3c qn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xch3d qn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ROTATING CAPACITORS
* Smaller than in csbpf because the mixer output node (Cx, LNTA drains and mixer junctions)
* rotates with them in the same order, and the drawn wiring adds about 60 fF to each. Trimmed
* on the stage-1 centre of the extracted sampler. Each is four 4.6 um units of the drawn array.
xcr0a cr0 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr0b cr0 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr0c cr0 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr0d cr0 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr1a cr1 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr1b cr1 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr1c cr1 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr1d cr1 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr2a cr2 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr2b cr2 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr2c cr2 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr2d cr2 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr3a cr3 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr3b cr3 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr3c cr3 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
xcr3d cr3 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65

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
* Each bit dumps all four nodes at once, so the history charge of I and Q loses alike. bw1
* shares in ph1 and ph3, bw0 in ph2 and ph4. The mixer adds I in ph1 and ph3 and Q in ph2 and
* ph4, though, so bw1 takes its share of each new I packet at once and bw0 of each new Q
* packet. That leaves about (L1 - L0)/2 of I/Q gain error at a code, about 0.5% at code 10,
* which the image benches of the codes include. In the phase after each share the I+ and I-
* (Q+ and Q-) dumps of the bit are shorted, which clears their differential charge without a
* reference. Alternating the bits balances the phase lines and keeps the two losses independent.
* The plates are smaller than in csbpf, because the drawn wiring adds about 9 fF to ground on
* each dump, and 6 fF (bw1) and 2 fF (bw0) between the I+ and I- dumps across their resets,
* which counts twice. Trimmed to the loss per share of csbpf in a single-path bench.
xd1ip d1ip vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xd1qp d1qp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xd1in d1in vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xd1qn d1qn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xd0ip d0ip vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xd0qp d0qp vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xd0in d0in vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xd0qn d0qn vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55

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

.ends
