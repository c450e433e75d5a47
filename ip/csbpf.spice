.subckt csbpf ip qp in qn ph1 ph2 ph3 ph4 bw1 bw0 vss cr_side=3.282

* HISTORY CAPACITORS
* 4 pF sets the IF gain of 1.03 per mS of gm-cell and the kT/C share
xch0 ip vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch1 qp vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch2 in vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xch3 qn vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ROTATING CAPACITORS
* Nine units of 3.282 um per rotating capacitor, 212 fF of MIM (2 fF/um2 over the side plus
* 0.15 um), with the junctions and overlap of four 44 um switches and about 61 fF of wiring on
* each top plate, give CH/CR near 12.7 with the node loads, a = 0.927, 40 MHz at 3.2 GS/s.
* About 40% of CR is wiring and junction against about 10% of CH, so with one plate the ratio
* moved by about 2.5% over the MIM corners. The side of a unit moves with the MIM corner too
* (0.15 +- 0.095 um), and nine small units make CR follow the corner about as CH does. The
* wiring is held at its typical extraction in every corner. Stage 4 takes 3.23 um (206 fF),
* because its nodes carry the 0 to 100 fF of the outputs in place of the 155 fF of a gm-cell
* input, and so it sits with stages 2 and 3 at the middle of that range.
xcr0 cr0 vss sky130_fd_pr__cap_mim_m3_1 w={cr_side} l={cr_side} mult=9 m=9
xcr1 cr1 vss sky130_fd_pr__cap_mim_m3_1 w={cr_side} l={cr_side} mult=9 m=9
xcr2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w={cr_side} l={cr_side} mult=9 m=9
xcr3 cr3 vss sky130_fd_pr__cap_mim_m3_1 w={cr_side} l={cr_side} mult=9 m=9

* ROTATION SWITCHES
* In phase k the rotating capacitor j shares with node j+k (ip qp in qn), so charge moves
* I+ to Q+ to I- to Q-. The slowest share is at ss, 1.62 V and 105 C, where a 28 um switch has
* about 130 ohm with its gate at 1.66 V and the nodes at 0.72 V, and 6.5% of each share was
* left 60 ps before the phase fell. W = 44 um in two fingers leaves about 2% there. The
* rotating capacitor sits on the shared inner drain, so it carries half the junction of the
* node side.
xs01 cr0 ph1 qp vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs02 cr0 ph2 in vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs03 cr0 ph3 qn vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs04 cr0 ph4 ip vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs11 cr1 ph1 in vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs12 cr1 ph2 qn vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs13 cr1 ph3 ip vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs14 cr1 ph4 qp vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs21 cr2 ph1 qn vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs22 cr2 ph2 ip vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs23 cr2 ph3 qp vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs24 cr2 ph4 in vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs31 cr3 ph1 ip vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs32 cr3 ph2 qp vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs33 cr3 ph3 in vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xs34 cr3 ph4 qn vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.15 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16

* BANDWIDTH DUMP CAPACITORS
* Each bit dumps all four nodes at once, so I and Q lose alike and no image is added. bw1
* shares in ph1 and ph3, bw0 in ph2 and ph4. In the phase after each share the I+ and I-
* (Q+ and Q-) dumps of the bit are shorted, which clears their differential charge without a
* reference. Alternating the bits balances the phase lines and keeps the two losses independent.
* The plates are small because the switch junctions and the wiring carry much of each dump, and
* the coupling between the I+ and I- dumps across their resets counts twice. Trimmed on the
* radii of the pole benches against code 00.
xd1ip d1ip vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ 1.1% of loss per share
xd1qp d1qp vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xd1in d1in vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xd1qn d1qn vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xd0ip d0ip vss sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ 0.53% per share
xd0qp d0qp vss sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xd0in d0in vss sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xd0qn d0qn vss sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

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
* From the extraction of layout/sampler.tcl at cc7a950 (Magic, capacitance only), drawn again
* in a scratch copy without the mixer and the common-mode inverters, which these stages do not
* have, and with the plates that this cell had before its retrim. Couplings of 1 fF or more
* stay between their nets, and smaller ones go to vss on both nets. Per net this is 162 to
* 169 fF on a history node, 61 to 62 fF on a rotating node, 12 to 25 fF on a dump and 39 fF on
* a phase line, against 224 to 233, 59 to 61, 12 to 25 and 50 fF in the sampler. The routes
* to the gm-cells are carried in gmcell.
* history nodes
cwip ip vss 102.5f
cwqp qp vss 101.5f
cwin in vss 104.6f
cwqn qn vss 107.2f
cwipqp ip qp 8.8f
cwipin ip in 1.8f
cwipqn ip qn 7.3f
cwqpin qp in 9.6f
cwqpqn qp qn 2.8f
cwinqn in qn 8.7f
* history to rotating nodes, mostly inside the rotation switches
cwipcr0 ip cr0 6.3f
cwipcr1 ip cr1 6.2f
cwipcr2 ip cr2 6.4f
cwipcr3 ip cr3 6.3f
cwqpcr0 qp cr0 6.4f
cwqpcr1 qp cr1 6.4f
cwqpcr2 qp cr2 6.2f
cwqpcr3 qp cr3 6.3f
cwincr0 in cr0 6.2f
cwincr1 in cr1 6.4f
cwincr2 in cr2 6.4f
cwincr3 in cr3 6.3f
cwqncr0 qn cr0 6.5f
cwqncr1 qn cr1 6.2f
cwqncr2 qn cr2 6.3f
cwqncr3 qn cr3 6.4f
* history nodes to the dump side of their bit gates
cwipe1ip ip e1ip 10.9f
cwipe0ip ip e0ip 5.1f
cwqpe1qp qp e1qp 11.2f
cwqpe0qp qp e0qp 5.3f
cwine1in in e1in 11.5f
cwine0in in e0in 5.4f
cwqne1qn qn e1qn 11.8f
cwqne0qn qn e0qn 5.6f
* rotating nodes
cwcr0 cr0 vss 26.6f
cwcr1 cr1 vss 25.4f
cwcr2 cr2 vss 25.5f
cwcr3 cr3 vss 25.8f
cwcr0cr1 cr0 cr1 4.7f
cwcr0cr2 cr0 cr2 1.4f
cwcr0cr3 cr0 cr3 4.4f
cwcr1cr2 cr1 cr2 4.6f
cwcr1cr3 cr1 cr3 1.8f
cwcr2cr3 cr2 cr3 4.3f
* dumps and bit gates
cwd1ip d1ip vss 7.7f
cwd1qp d1qp vss 7.0f
cwd1in d1in vss 6.9f
cwd1qn d1qn vss 8.0f
cwd0ip d0ip vss 6.5f
cwd0qp d0qp vss 5.1f
cwd0in d0in vss 4.9f
cwd0qn d0qn vss 6.2f
cwe1ip e1ip vss 5.8f
cwe1qp e1qp vss 3.7f
cwe1in e1in vss 3.5f
cwe1qn e1qn vss 4.6f
cwe0ip e0ip vss 5.4f
cwe0qp e0qp vss 4.2f
cwe0in e0in vss 4.2f
cwe0qn e0qn vss 4.3f
cwd1ipd1qp d1ip d1qp 1.6f
cwd1ipd1in d1ip d1in 6.0f
cwd1ipd1qn d1ip d1qn 1.1f
cwd1ipe1ip d1ip e1ip 5.7f
cwd1ipe1qp d1ip e1qp 1.3f
cwd1ipe0qn d1ip e0qn 1.2f
cwd1qpd1in d1qp d1in 2.4f
cwd1qpd1qn d1qp d1qn 6.2f
cwd1qpe1qp d1qp e1qp 5.7f
cwd1qpe1in d1qp e1in 1.3f
cwd1ine1in d1in e1in 6.0f
cwd1ine1qn d1in e1qn 1.3f
cwd1qne1qn d1qn e1qn 6.2f
cwd0ipd0qp d0ip d0qp 1.0f
cwd0ipd0in d0ip d0in 1.8f
cwd0ipe0ip d0ip e0ip 2.7f
cwd0qpd0in d0qp d0in 1.5f
cwd0qpd0qn d0qp d0qn 2.0f
cwd0qpe0qp d0qp e0qp 2.8f
cwd0ind0qn d0in d0qn 1.0f
cwd0ine0in d0in e0in 3.0f
cwd0qne0qn d0qn e0qn 3.2f
cwe1ipe1qp e1ip e1qp 1.3f
cwe1qpe1in e1qp e1in 1.1f
cwe1ine1qn e1in e1qn 1.0f
cwe0ipe0qp e0ip e0qp 2.2f
cwe0qpe0in e0qp e0in 2.0f
cwe0ine0qn e0in e0qn 1.9f
* Phase bus of the stage. It lives here, as the sampler carries its own in its extraction, and
* the top level carries only the trunk from the clock generator.
cwph1 ph1 vss 29.0f
cwph2 ph2 vss 28.3f
cwph3 ph3 vss 28.2f
cwph4 ph4 vss 28.4f
cwph1ph2 ph1 ph2 1.8f
cwph1ph3 ph1 ph3 6.2f
cwph1ph4 ph1 ph4 1.7f
cwph2ph3 ph2 ph3 2.2f
cwph2ph4 ph2 ph4 6.5f
cwph3ph4 ph3 ph4 2.2f
* bit lines
cwbw1 bw1 vss 12.6f
cwbw0 bw0 vss 8.6f
cwbw1bw0 bw1 bw0 2.5f

.ends
