.subckt gmcell inp inn outp outn vtn vtp vbn vbp vcn vcp start startb vdd vss

* SIGNAL PATH A, INP TO OUTN
* The gates are split and coupled through MIM capacitors. With both gates
* at VM the two tails would have no headroom at 1.62 V. Their bias comes
* through 490 kohm, because each gate resistor is a loss on the history node
* of the previous stage. The bias lines and start signals come from gmbias.
xcna inp gna sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.96 of the input reaches the gate
xcpa inp gpa sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
xrna gna vbn vss sky130_fd_pr__res_high_po_0p35 l=440 $ 490 kohm, about 2 uS of loss on the history node
xrpa gpa vbp vss sky130_fd_pr__res_high_po_0p35 l=440
xsna gna start vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up bypass, lvt to conduct near 1 V at 1.62 V
xspa gna startb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnpa gpa start vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsppa gpa startb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtna sna vtn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 14 units of the gmbias masters, 140 uA
xtpa spa vtp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xmna cna gna sna vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.7 mS before degeneration
xmpa cpa gpa spa vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1.35 mS before degeneration
xkna outn vcn cna vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascodes set the output resistance
xkpa outn vcp cpa vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.7 nf=2 ad=13.05 as=26.1 pd=90.58 ps=181.16 $ 1.5 times wider for its saturation voltage at 1.62 V and 105 C, on one inner drain so the output keeps its capacitance

* SIGNAL PATH B, INN TO OUTP
xcnb inn gnb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcpb inn gpb sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrnb gnb vbn vss sky130_fd_pr__res_high_po_0p35 l=440
xrpb gpb vbp vss sky130_fd_pr__res_high_po_0p35 l=440
xsnb gnb start vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb gnb startb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnpb gpb start vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsppb gpb startb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnb snb vtn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xtpb spb vtp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xmnb cnb gnb snb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpb cpb gpb spb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xknb outp vcn cnb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xkpb outp vcp cpb vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.7 nf=2 ad=13.05 as=26.1 pd=90.58 ps=181.16

* DEGENERATION
* The resistors between the split tails pull the gm towards 2/R. Their
* corner runs against the mobility spread, so gm holds within 7% at ss_cold
* and ff_hot, where the bare devices move by 15 to 20%.
xrdn sna snb vss sky130_fd_pr__res_high_po_5p73 l=11.99 $ 745 ohm
xrdp spa spb vss sky130_fd_pr__res_high_po_5p73 l=31.44 $ 1843 ohm

* COMMON-MODE INVERTERS
* two chip units per inverter, about 0.4 mS of common-mode hold per node
xcdpn1 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcdpp1 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcdnn1 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcdnp1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* crossed pair, equal in size, so only the device output conductances remain differentially
xcxpn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcxpp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcxnn1 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcxnp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* WIRE LOADS
cwip inp vss 10f $ route to the previous history node
cwin inn vss 10f
cwop outp vss 15f $ route to the next history node and the CM inverters
cwon outn vss 15f
cwna gna vss 3f $ gate stubs
cwnb gnb vss 3f
cwpa gpa vss 3f
cwpb gpb vss 3f
.ends gmcell
