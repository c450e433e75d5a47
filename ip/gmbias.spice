.subckt gmbias ibias vtn vtp vbn vbp vcn vcp start startb vdd vss

* TAIL MASTERS
* Only 32 chip units hang on the shared ibias line.
xunit vtp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16  $ chip ibias unit, 10 uA
xtpmaster vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16  $ local pfet unit, 10 uA, the density of the gm-cell tails
xtnsource vtn vtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
xtnmaster vtn vtn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12  $ local nfet unit, 10 uA
xcdtp vtp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdtn vtn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* REPLICA MASTERS
* The replicas take their currents from two small lines of their own, which settle within
* a few ns of ibias, while the tail lines carry the gates of twelve tails each.
xsunit vsp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xspmaster vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16
xsnsource vsn vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8
xsnmaster vsn vsn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ half the density of the tails, for a low saturation voltage in the sinks

* GATE BIAS REPLICAS
* Each replica runs at the current density of its gm-cell device above a poly resistor, so
* the tail drains sit a fixed I*R from their rail.
xbnsource vbn vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8
xrbn vbn vbn sbn vss sky130_fd_pr__nfet_01v8_lvt w=9.12 l=0.3 ad=2.64 as=2.64 pd=18.82 ps=18.82
xrsbn sbn vss vss sky130_fd_pr__res_high_po_1p41 l=12.63  $ 3.16 kohm at 80 uA, nfet tail drain 0.25 V
xbpsink vbp vsn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ wide nfet units, 0.08 V of saturation where a chip unit needs 0.2 V
xrbp vbp vbp sbp vdd sky130_fd_pr__pfet_01v8_lvt w=45.68 l=0.5 ad=13.25 as=13.25 pd=91.94 ps=91.94
xrsbp vdd sbp vss sky130_fd_pr__res_high_po_1p41 l=17.10  $ 4.19 kohm at 80 uA, pfet tail drain 0.34 V below vdd
xcdbn vbn vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* GATE LINE BOOST
* While lead is high a second replica at five times the current and the same density joins
* each gate line, so the twelve coupling capacitors charge six times faster. When lead falls,
* after the gates have been released, the join switch takes the whole boost replica off the
* line and its current sources are turned off at their gates. Cutting the current in series
* instead moved the gate charge of the big boost devices onto the lines and kicked vsp, and
* through the ibias units the LNTA.
xbnbsource dnb bgn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=40 m=40
xbnbon bgn lead vsp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt nfet, vsp sits 1 to 1.3 V below vdd
xbnboff bgn lead vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbnb dnb dnb sbnb vss sky130_fd_pr__nfet_01v8_lvt w=45.6 l=0.3 ad=13.22 as=13.22 pd=91.78 ps=91.78
xrsbnb sbnb vss vss sky130_fd_pr__res_high_po_1p41 l=1.64  $ 632 ohm, a fifth of xrsbn
xbnbjoinp dnb leadb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt transmission gate, the line sits near mid-supply
xbnbjoinn dnb lead vbn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbpbsink dpb bgp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=40 m=40
xbpbon bgp lead vsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpboff bgp leadb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbpb dpb dpb sbpb vdd sky130_fd_pr__pfet_01v8_lvt w=228.4 l=0.5 ad=66.24 as=66.24 pd=457.38 ps=457.38
xrsbpb vdd sbpb vss sky130_fd_pr__res_high_po_1p41 l=2.534  $ 838 ohm, a fifth of xrsbp
xbpbjoin dpb lead vbp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt nfet alone, a pfet here leaks from the idle boost node at 105 C

* CASCODE BIAS REPLICAS
* The decoupling goes to the rail that keeps the cascodes on during the supply ramp.
xcnsource vcn vsp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xrcn vcn vcn scn vss sky130_fd_pr__nfet_01v8_lvt w=12.84 l=0.5 ad=3.72 as=3.72 pd=26.26 ps=26.26
xrscn scn vss vss sky130_fd_pr__res_high_po_0p69 l=16.91  $ 8.70 kohm at 60 uA, nfet cascode source 0.52 V
xcpsink vcp vsn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6
xrcp vcp vcp scp vdd sky130_fd_pr__pfet_01v8_lvt w=38.52 l=0.7 ad=11.17 as=11.17 pd=77.62 ps=77.62
xrscp vdd scp vss sky130_fd_pr__res_high_po_0p69 l=22.31  $ 11.35 kohm at 60 uA, pfet cascode source 0.68 V below vdd
xcdcn vcn vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdcp vcp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* The twelve pfet cascode gates couple vcp up with the supply ramp, and its 60 uA sink took
* over 100 ns to pull it back at ss_cold while the pfet side starved. lead holds it at vss.
xcpclamp vcp lead vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETTLING DETECTORS
* The gates are released once the nfet tail line, the last of the tail lines, and the pfet
* gate line, the most heavily loaded line, carry their currents. One nfet tail unit
* discharges timern, and a quarter copy of the pfet gate replica on its own resistor
* charges timerp. At the operating point neither carries current.
xdn timern vtn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctn vdd timern sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF from vdd, so timern follows the supply ramp, about 20 ns
xdp timerp vbp sdp vdd sky130_fd_pr__pfet_01v8_lvt w=11.42 l=0.5 ad=3.31 as=3.31 pd=23.42 ps=23.42
xrsdp vdd sdp vss sky130_fd_pr__res_high_po_1p41 l=71.72  $ 16.75 kohm, four times xrsbp
xctp timerp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, about 20 ns

* START LOGIC
* The gates are released when timern has fallen and timerp has risen. lead holds the boost
* on the gate lines 7 to 22 ns longer, so the gates keep the level of the boosted lines,
* and the step of the boost leaving reaches only the lines. Every gate is at least 0.5 um
* long, so that the idle halves leak little at 105 C.
xinn readyn timern vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp readyn timern vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandp1 busy timerp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandp2 busy readyn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandn1 busy timerp stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandn2 stack readyn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn startb busy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp startb busy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn start startb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp start startb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldn late busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldp late busy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, sets the delay to lead
xcdelay late vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xlbn lead late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbp lead late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn leadb lead vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnp leadb lead vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* routes to the six gm-cells across stages 2 to 4
cwtn vtn vss 100f
cwtp vtp vss 100f
cwbn vbn vss 100f
cwbp vbp vss 100f
cwcn vcn vss 100f
cwcp vcp vss 100f
cwstart start vss 100f
cwstartb startb vss 100f
.ends gmbias
