.subckt lnta rfp rfn outp outn ibias vdd vss

* BIAS MASTER
* Parallel units are one instance each: m= places them in parallel and mult= gives the
* kit mismatch of that many units.
xmaster1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ 20 uA master, chip-wide gate voltage on ibias

* PFET MIRROR RAIL
xpsink1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xpdiode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2  $ low drop, 10 uA per unit

* START-UP TIMERS
* Mirror units charge two timer capacitors from the supply ramp on. While the first timer
* is low, early shorts the top loads so that the core charges the input DC blocks fast, and
* ties the crossed gates to ngate. While the second is low, start ties the gm-stage gates to
* their references. The top nodes creep for about 100 ns after early while the DC blocks
* settle, and an nfet gm gate follows that creep through its coupling network and moves the
* stage-1 common mode by several mV per mV, so start is held until the creep is over. At the
* operating point both timer nodes sit at vdd, so every bypass is off in .op and .ac.
xtimersrc timer pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA
xtimercap timer vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5  $ 0.56 pF at the kit's 2 fF/um2, early falls about 42 ns after the ramp at ss_cold
xearlyinvn early timer vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ skewed low
xearlyinvp early timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlybinvn earlyb early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearlybinvp earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartsrc starttimer pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 uA
xstartcap starttimer vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2.0 pF at the kit's 2 fF/um2, start falls about 160 ns after the ramp at ss_cold and 100 ns at ff_low_supply
* Three inverters, so start falls within a nanosecond. The slow edge of a single inverter
* let the gm gates drift off their references for over 10 ns before they were free.
xstartslown startslow starttimer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartslowp startslow starttimer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartsharpn startsharp startslow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartsharpp startsharp startslow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartinvn start startsharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartinvp start startsharp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartbinvn startb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartbinvp startb start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CORE REPLICA
* A quarter of one core side, built from the core's own fingers and resistor units, with its
* nfet drain on its own top load as in the core. The OTA below sets ngate so that the upper
* three of the four top units drop as much as twelve units carrying one gm finger copy, so a
* core side carries 16 finger currents and follows the tracking reference over the corners.
* While early is high the replica is diode-connected through xrepst, xrepboost adds 200 uA
* and xrefsw makes the OTA pull up, so ngate charges within the early window.
xrepn rtop ngate rx rx sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=14 ad=5.075 as=5.8 pd=39.06 ps=44.64  $ 14 of the 56 input nfet fingers
xrepp rbot vss rx rx sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ 5 of the 20 input pfet fingers
xreprt1 vdd rtap1 vss sky130_fd_pr__res_high_po_2p85 l=9  $ four top load units in series, 4.6 kohm
xreprt2 rtap1 rtap2 vss sky130_fd_pr__res_high_po_2p85 l=9
xreprt3 rtap2 rtap3 vss sky130_fd_pr__res_high_po_2p85 l=9
xreprt4 rtap3 rtop vss sky130_fd_pr__res_high_po_2p85 l=9
xreprb rbot vss vss sky130_fd_pr__res_high_po_2p85 l=2.25  $ one of the four bottom load units, 386 ohm
xrepst ngate earlyb rtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ start-up diode connection
xrepboostsw rboost earlyb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ above the source, so neither device idles at zero drain voltage
xrepboost ngate pbias rboost vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=5 m=5  $ 200 uA start-up charge
xrefsw vref early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA REFERENCE
xrefr1 vdd vref1 vss sky130_fd_pr__res_high_po_2p85 l=9  $ twelve top load units in series
xrefr2 vref1 vref2 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr3 vref2 vref3 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr4 vref3 vref4 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr5 vref4 vref5 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr6 vref5 vref6 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr7 vref6 vref7 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr8 vref7 vref8 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr9 vref8 vref9 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr10 vref9 vref10 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr11 vref10 vref11 vss sky130_fd_pr__res_high_po_2p85 l=9
xrefr12 vref11 vref vss sky130_fd_pr__res_high_po_2p85 l=9
xrefcas vref ncas refx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode finger copy
xrefcopy refx nref vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ nfet gm finger copy

* REPLICA FINGER REFERENCE
* One gm finger of its own at the density of the gm-stage reference. On ngm the replica
* followed the current that the creeping top nodes drive into the gm gate networks, and the
* core then crept with it for about 40 ns longer.
xrsrc1 nref ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=5 m=5  $ a third of xgnsrc1
xrcas1 nref ncas nrefx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref1 nrefx nref vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* REPLICA OTA
* The 1.55 kohm of the two crossed-gate resistors hides most of the ngate capacitance above
* about 20 MHz. The OTA reads the replica load three units down, not at the drain, to keep the
* loop gain there below one, and so that its input pair keeps headroom at 1.62 V.
xotatail otas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ 100 uA, sets the slew of ngate after early
xotaref ngate vref otas vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xotarep otad rtap3 otas vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xotadiode otad otad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=4 m=4
xotaout ngate otad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=4 m=4  $ wide and weakly inverted, ngate sits 0.14 V under the supply at ss_cold

* GM-STAGE CURRENT REFERENCE
* The gm-stage current is the gate-source difference of one and eight units over a poly
* resistor, so it rises with temperature and with a low sheet resistance. The finger gm
* then holds over the corners instead of falling with absolute temperature.
xtrsrc1 trg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2  $ 20 uA from the mirror rail
xtrdiode trg trg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ moderate inversion at 20 uA
xtrunit1 ptrack trg trs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  $ eight units, so the gate-source difference sets the output
xtrres trs vss vss sky130_fd_pr__res_high_po_0p35 l=3  $ sets about 30 uA at tt
xtrpdiode1 ptrack ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4  $ four units, so the 30 uA reference node charges fast at start-up

* GM-STAGE NFET REFERENCE
xgnsrc1 ngm ptrack vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=15 m=15  $ a quarter of the reference output per unit, three gm-stage fingers
xgncas1 ngm ncas ngmx1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one cascode finger
xgnref1 ngmx1 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ one nfet gm finger
xgncas2 ngm ncas ngmx2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnref2 ngmx2 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgncas3 ngm ncas ngmx3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnref3 ngmx3 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncsrc1 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
xncdiode ncas ncas ncasx vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 20 uA copy of a cascode finger
xncres ncasx vss vss sky130_fd_pr__res_high_po_0p35 l=10  $ about 0.21 V left across the nfet gm fingers

* GM-STAGE PFET REFERENCE
xgpcopycas1 pgm ncas pgmcx1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpcopy1 pgmcx1 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ nfet finger copy, so the pfet side tracks the nfet side
xgpcas1 pgm pcas pgmx1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one cascode finger
xgpref1 pgmx1 pgm vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ one pfet gm finger, standard Vt, short for gm over gate capacitance
xgpcopycas2 pgm ncas pgmcx2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpcopy2 pgmcx2 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgpcas2 pgm pcas pgmx2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpref2 pgmx2 pgm vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xgpcopycas3 pgm ncas pgmcx3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpcopy3 pgmcx3 ngm vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgpcas3 pgm pcas pgmx3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpref3 pgmx3 pgm vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpcsink1 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xpcdiode pcas pcas pcasx vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ 20 uA copy of a cascode finger
xpcres vdd pcasx vss sky130_fd_pr__res_high_po_0p35 l=16  $ about 0.3 V left across the pfet gm fingers

* CORE P SIDE
* The nfet well is isolated in deep nwell and both bodies sit on the input node, because body
* effect would take the stack past 1.62 V. The pfet gate is tied to vss, not crossed, to keep
* its gate capacitance off the input. A small MIM from the crossed gate to the opposite top
* node carries the opposite of the Miller current of Cgd.
xinp topp gnp rfp rfp sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=56 ad=20.3 as=21.025 pd=156.24 ps=161.82  $ about 0.66 mA per side at tt, wide for gm over current and a low gate drive at ss_cold
xipp botp vss rfp rfp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38  $ takes about a fifth of the input conductance
xrtopp vdd topp vss sky130_fd_pr__res_high_po_2p85 l=9  $ 1.15 kohm
xstopp topp earlyb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ start-up bypass, about 300 ohm, narrow to keep the top node small
xrbotp1 botp vss vss sky130_fd_pr__res_high_po_2p85 l=2.25  $ four units, 97 ohm, keep the input pfet saturated at ff_hot
xrbotp2 botp vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xrbotp3 botp vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xrbotp4 botp vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xccnp gnp rfn sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1  $ 2.1 pF, so the gate swing is near the input swing
xrbnp ngate gnp vss sky130_fd_pr__res_high_po_0p35 l=2  $ 3.1 kohm, about 7 ns
xsbnp gnp earlyb ngate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ start-up bypass, pfet because ngate sits near the supply
xcnep gnp topn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ about 0.18 pF, cancels the Miller current of Cgd

* GM-STAGE P SIDE
* The side p stage drives outn, so the current into outp follows rfp.
xcgpp pgp botp sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1  $ 2.1 pF, so most of the small bottom swing reaches the pfet gates
xcgnp ngp topp sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.65 pF against the 60 um nfet gates
xrgpp pgm pgp vss sky130_fd_pr__res_high_po_0p35 l=2  $ 3.1 kohm
xsgpp pgp start pgm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ start-up bypass, about 0.5 ns on the pfet gates
xdgpp pgp startb pgp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half-size dummy, takes up the channel charge of the bypass at the release
xrgnp ngm ngp vss sky130_fd_pr__res_high_po_0p35 l=6  $ 6.3 kohm, a light load on the gm gates, the bypass below covers start-up
xsgnp ngp start ngm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ start-up bypass, about 0.3 ns on the nfet gates against 4.5 ns
xdgnp ngp startb ngp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half-size dummy, so the release of start moves the stage-1 common mode by under 8 mV at ff_low_supply
xgpp1 pdp pgp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=10 m=10  $ ten fingers, current source and bottom-node gm
xcpp outn pcas pdp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ 40 um keeps the output node small
xcnp outn ncas ndp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xgnp1 ndp ngp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=10 m=10  $ ten fingers, 41 uA each at tt, short for gm over gate capacitance

* CORE N SIDE
xinn topn gnn rfn rfn sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=56 ad=20.3 as=21.025 pd=156.24 ps=161.82
xipn botn vss rfn rfn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xrtopn vdd topn vss sky130_fd_pr__res_high_po_2p85 l=9
xstopn topn earlyb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrbotn1 botn vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xrbotn2 botn vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xrbotn3 botn vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xrbotn4 botn vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
xccnn gnn rfp sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1
xrbnn ngate gnn vss sky130_fd_pr__res_high_po_0p35 l=2
xsbnn gnn earlyb ngate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcnen gnn topp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* GM-STAGE N SIDE
xcgpn pgn botn sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1
xcgnn ngn topn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrgpn pgm pgn vss sky130_fd_pr__res_high_po_0p35 l=2
xsgpn pgn start pgm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdgpn pgn startb pgn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgnn ngm ngn vss sky130_fd_pr__res_high_po_0p35 l=6
xsgnn ngn start ngm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdgnn ngn startb ngn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpn1 pdn pgn vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=10 m=10
xcpn outp pcas pdn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xcnn outp ncas ndn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xgnn1 ndn ngn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=10 m=10

* WIRE LOADS
* The input nodes also carry the deep-nwell and nwell junctions of the input pair
cwrfp rfp vss 35f
cwrfn rfn vss 35f
cwtopp topp vss 10f
cwtopn topn vss 10f
cwbotp botp vss 5f
cwbotn botn vss 5f
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends lnta
