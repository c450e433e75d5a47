.subckt gmcell inp inn outp outn ibias vdd vss

* BIAS MIRRORS
* Parallel units are one instance each: m= places them in parallel and mult= gives the
* kit mismatch of that many units.
xu1 vtp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ chip ibias unit, 10 uA
xu2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xu3 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm1 vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ local pfet unit, 10 uA, 0.18 V tail saturation
xp1 vtn vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xp2 vbn vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xp3 vcn vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm1 vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  $ local nfet unit, 10 uA, 0.13 V tail saturation

* GATE AND CASCODE BIAS
* Each replica copies a signal or cascode device at its current density
* and sits on a poly resistor, so the tail drains and cascode sources
* stay a fixed I*R from the rail and keep about 0.1 V of margin at 1.62 V.
xrbn vbn vbn sbn vss sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.3 ad=0.66 as=0.66 pd=5.14 ps=5.14
xrsbn sbn vss vss sky130_fd_pr__res_high_po_0p35 l=10.8 $ 11 kohm at 20 uA, nfet tail drain near 0.22 V
xrcn vcn vcn scn vss sky130_fd_pr__nfet_01v8_lvt w=2.14 l=0.5 ad=0.62 as=0.62 pd=4.86 ps=4.86
xrscn scn vss vss sky130_fd_pr__res_high_po_0p35 l=49.5 $ 47 kohm, nfet cascode source near 0.5 V
xrbp vbp vbp sbp vdd sky130_fd_pr__pfet_01v8_lvt w=11.42 l=0.5 ad=3.31 as=3.31 pd=23.42 ps=23.42
xrsbp vdd sbp vss sky130_fd_pr__res_high_po_0p35 l=15.1 $ 15 kohm at 20 uA, pfet tail drain 0.3 V below vdd
xrcp vcp vcp scp vdd sky130_fd_pr__pfet_01v8_lvt w=4.28 l=0.7 ad=1.24 as=1.24 pd=9.14 ps=9.14
xrscp vdd scp vss sky130_fd_pr__res_high_po_0p35 l=65.6 $ 62 kohm, pfet cascode source 0.62 V below vdd

* start-up replicas, twice the current at the same density, switched in
* only while start is high so the gate bias lines settle fast. Their current
* is steered to a rail afterwards, not cut, because cutting it collapsed the
* unit drains and their gate charge pulled the chip ibias line down by 33 mV.
xu6 bnb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xsbb dpb start bnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbx vdd leadb bnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the boost current away, units stay saturated
xsdp dpb lead vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbpb dpb vbp sbpb vdd sky130_fd_pr__pfet_01v8_lvt w=22.84 l=0.5 ad=6.62 as=6.62 pd=46.26 ps=46.26
xrsbpb vdd sbpb vss sky130_fd_pr__res_high_po_0p35 l=7.55
xp6 bpb vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xsbn dnb startb bpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbm vss lead bpb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsdn dnb leadb vbn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbnb dnb vbn sbnb vss sky130_fd_pr__nfet_01v8_lvt w=4.56 l=0.3 ad=1.32 as=1.32 pd=9.70 ps=9.70
xrsbnb sbnb vss vss sky130_fd_pr__res_high_po_0p35 l=5.4
xcdcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ cascode gate decoupling
xcdcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* START-UP TIMER
* One pfet unit charges the timer capacitor from the supply ramp on. Until it
* crosses the inverter threshold, start bypasses the 400 kohm gate resistors.
* lead switches at a lower threshold, so the boost current is steered to the
* rails, and the boost replicas leave the gate lines, before start cuts the
* first path and releases the gates. Break before make let the boost units fall
* into triode and kicked the chip ibias line. At the operating point the timer
* node sits at vdd, so the bypass is off in every .op, .ac and settled transient.
xpt timer vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ 0.6 pF, the release is over before the stage-1 deadline at ss_cold
xitn start timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitp start timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisn startb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisp startb start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiln lead timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed low, so the boost is steered away before start falls
xilp lead timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibn leadb lead vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp leadb lead vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SIGNAL PATH A, INP TO OUTN
* The gates are split and coupled through MIM capacitors. With both gates
* at VM the two tails would have no headroom at 1.62 V. Their bias comes
* through 400 kohm, because each gate resistor is a loss on the history node
* of the previous stage.
xcna inp gna sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.96 of the input reaches the gate
xcpa inp gpa sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
xrna gna vbn vss sky130_fd_pr__res_high_po_0p35 l=440 $ 400 kohm, 2.5 uS of loss on the history node
xrpa gpa vbp vss sky130_fd_pr__res_high_po_0p35 l=440
xsna gna start vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up bypass, lvt to conduct near 1 V at 1.62 V
xspa gna startb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnpa gpa start vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsppa gpa startb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtna sna vtn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 14 local units, 140 uA
xtpa spa vtp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xmna cna gna sna vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.7 mS before degeneration
xmpa cpa gpa spa vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1.35 mS before degeneration
xkna outn vcn cna vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascodes set the output resistance
xkpa outn vcp cpa vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58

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
xkpb outp vcp cpb vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.7 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DEGENERATION
* The resistors between the split tails pull the gm towards 2/R. Their
* corner runs against the mobility spread, so gm holds to about 5% where
* the bare devices move by 15 to 20%.
xrdn sna snb vss sky130_fd_pr__res_high_po_5p73 l=11 $ about 0.7 kohm
xrdp spa spb vss sky130_fd_pr__res_high_po_5p73 l=29 $ about 1.7 kohm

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
