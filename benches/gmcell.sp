gmcell testbench: gm, output resistance, common mode, capacitances, power, start-up and saturation
.param vdd=1.8 swing=35m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gmbias.spice
.include ../ip/gmcell.spice

* SUPPLY AND BIAS
* Every group of cells has its own bias master and gmbias, so the stimulus of one group
* cannot reach another through a shared line.
vsup vdd 0 {vdd}

.subckt master ibias vdd
ibias vdd ibias 20u
xmaster ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
.ends master

* five more gm-cells on one gmbias, as in the chain, with their inputs on a quiet node
.subckt fivecells vm vtn vtp vbn vbp vcn vcp start startb vdd
xcell1 vm vm out1p out1n vtn vtp vbn vbp vcn vcp start startb vdd 0 gmcell
xcell2 vm vm out2p out2n vtn vtp vbn vbp vcn vcp start startb vdd 0 gmcell
xcell3 vm vm out3p out3n vtn vtp vbn vbp vcn vcp start startb vdd 0 gmcell
xcell4 vm vm out4p out4n vtn vtp vbn vbp vcn vcp start startb vdd 0 gmcell
xcell5 vm vm out5p out5n vtn vtp vbn vbp vcn vcp start startb vdd 0 gmcell
cout1p out1p 0 4p
cout1n out1n 0 4p
cout2p out2p 0 4p
cout2n out2n 0 4p
cout3p out3p 0 4p
cout3n out3n 0 4p
cout4p out4p 0 4p
cout4n out4n 0 4p
cout5p out5p 0 4p
cout5n out5n 0 4p
.ends fivecells

* VM REFERENCE, TEN CM INVERTER UNITS
xvn0 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp0 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn1 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp1 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn2 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp2 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn3 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp3 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn4 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp4 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn5 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp5 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn6 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp6 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn7 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp7 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn8 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp8 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn9 vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp9 vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ideal buffer, so the stimulus and the held outputs do not load the reference
evm vmb 0 vm 0 1

* GM: DIFFERENTIAL DRIVE, OUTPUTS HELD AT VM
vgp gsp vmb dc 0 ac 0.5
vgn gsn vmb dc 0 ac -0.5
rgp gsp gip 100
rgn gsn gin 100
xgbm gbias vdd master
xgb gbias gtn gtp gbn gbp gcn gcp gst gstb vdd 0 gmbias
xgm gip gin gop gon gtn gtp gbn gbp gcn gcp gst gstb vddg 0 gmcell
vddg vddg 0 {vdd}
cgop gop 0 4p
cgon gon 0 4p
vgop gop vmb 0
vgon gon vmb 0

* OUTPUT: INPUTS AT VM, OUTPUTS ON THE HISTORY CAPACITORS
rop oip vmb 100
ron oin vmb 100
xobm obias vdd master
xob obias otn otp obn obp ocn ocp ost ostb vddb 0 gmbias
vddb vddb 0 {vdd}
xout oip oin oop oon otn otp obn obp ocn ocp ost ostb vddo 0 gmcell
vddo vddo 0 {vdd}
coop oop 0 4p
coon oon 0 4p
iod oon oop dc 0 ac 1

* COMMON MODE: SAME, CURRENT INTO BOTH OUTPUTS
rcp cip vmb 100
rcn cin vmb 100
xcbm cbias vdd master
xcb cbias ctn ctp cbn cbp ccn ccp cst cstb vdd 0 gmbias
xcm cip cin cop con ctn ctp cbn cbp ccn ccp cst cstb vddc 0 gmcell
vddc vddc 0 {vdd}
ccop cop 0 4p
ccon con 0 4p
icp 0 cop dc 0 ac 1
icn 0 con dc 0 ac 1

* START-UP: 20 NS SUPPLY RAMP WITH IBIAS PRESENT
* Each start-up group is one gmbias with six cells, and every VM node has two CM inverter
* units per cell on it.
vramp vramp 0 pwl(0 0 20n {vdd})
xsv1 svm svm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xsv2 svm svm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xsvl1 slvm slvm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
xsvl2 slvm slvm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
xsbm sbias vramp master
xsb sbias stn stp sbn sbp scn scp sst sstb vramp 0 gmbias
rsp sip svm 100
rsn sin svm 100
xsu sip sin sop son stn stp sbn sbp scn scp sst sstb vramp 0 gmcell
csop sop 0 4p
cson son 0 4p
xsl slvm stn stp sbn sbp scn scp sst sstb vramp fivecells

* same, with the input common mode swinging nearly rail to rail after the ramp
xwv1 wvm wvm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
xwv2 wvm wvm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
xwbm wbias vramp master
xwb wbias wtn wtp wbn wbp wcn wcp wst wstb vramp 0 gmbias
vwcm wcm wvm pwl(0 0 25n 0 40n 0.9 70n -0.7 100n 0.5 130n 0)
rwp wip wcm 100
rwn win wcm 100
xswing wip win wop won wtn wtp wbn wbp wcn wcp wst wstb vramp 0 gmcell
cwop wop 0 4p
cwon won 0 4p
xwl wvm wtn wtp wbn wbp wcn wcp wst wstb vramp fivecells

* same, with a differential kick during the ramp to look for a latch
xkv1 kvm kvm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
xkv2 kvm kvm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
xkbm kbias vramp master
xkb kbias ktn ktp kbn kbp kcn kcp kst kstb vramp 0 gmbias
rkp kip kvm 100
rkn kin kvm 100
xkick kip kin kop kon ktn ktp kbn kbp kcn kcp kst kstb vramp 0 gmcell
ckop kop 0 4p
ckon kon 0 4p
xkl kvm ktn ktp kbn kbp kcn kcp kst kstb vramp fivecells
* 100 uA for 20 ns puts about 0.9 V between the outputs
ikick kon kop pwl(0 0 25n 0 26n 100u 45n 100u 46n 0)

* SATURATION: INPUTS AT VM, OUTPUTS HELD 35 MV PER SIDE OFF VM IN BOTH DIRECTIONS
* A -50 dBm tone takes the chain outputs about 35 mV per side off VM.
xubm ubias vdd master
xub ubias utn utp ubn ubp ucn ucp ust ustb vdd 0 gmbias
rup uip vmb 100
run uin vmb 100
xsatup uip uin uop uon utn utp ubn ubp ucn ucp ust ustb vdd 0 gmcell
vuop uop vmb {swing}
vuon uon vmb {-swing}
rdp dip vmb 100
rdn din vmb 100
xsatdown dip din dop don utn utp ubn ubp ucn ucp ust ustb vdd 0 gmcell
vdop dop vmb {-swing}
vdon don vmb {swing}

.control
set num_threads=1
op
set width=400
show m : vds vdsat id > gmcell_op.txt
let vm = v(vm)
let vout_cm = (v(oop) + v(oon))/2
let vout_offset_mv = 1e3*(vout_cm - vm)
let vout_diff_mv = 1e3*(v(oop) - v(oon))
let power_mw = -1e3*v(vddo)*i(vddo)
let bias_power_mw = -1e3*v(vddb)*i(vddb)
let power_share_mw = power_mw + bias_power_mw/6
let op_ok = (vm gt 0.5) & (vm lt 1.1) & (abs(vout_offset_mv) lt 100)
print vm vout_cm vout_offset_mv vout_diff_mv power_mw bias_power_mw power_share_mw op_ok

ac lin 1 40meg 40meg
let gm_ms = 2e3*real(i(vgop))
let gm_phase_deg = 180/pi*cph(i(vgop))
let cin_ff = 1e15*imag(-i(vgp)/v(gip))/(2*pi*40e6)
let gin_us = 1e6*real(-i(vgp)/v(gip))
print gm_ms gm_phase_deg cin_ff gin_us
* per output node, less the 4 pF load, from the differential impedance
let cout_ff = 1e15*imag(2/(v(oop) - v(oon)))/(2*pi*40e6) - 4000
print cout_ff

ac lin 1 1k 1k
let rout_diff_kohm = 1e-3*real(v(oop) - v(oon))
let gcm_us = 1e6/real(v(cop))
print rout_diff_kohm gcm_us

tran 0.5n 1u 0 1n
let kick_diff = v(kop) - v(kon)
let start_cm = (v(sop) + v(son))/2 - v(svm)
meas tran kick_46n find kick_diff at=46n
meas tran kick_300n find kick_diff at=300n
meas tran kick_1u find kick_diff at=1u
meas tran cm_100n find start_cm at=100n
meas tran cm_200n find start_cm at=200n
meas tran cm_1u find start_cm at=1u
let startup_kick_mv = 1e3*kick_46n
let startup_diff_mv = 1e3*kick_1u
let startup_decay = kick_1u/kick_300n
let startup_cm_100n_mv = 1e3*(cm_100n - cm_1u)
let startup_cm_200n_mv = 1e3*(cm_200n - cm_1u)
print startup_kick_mv startup_diff_mv startup_decay startup_cm_100n_mv startup_cm_200n_mv

* settling counted from the end of the supply ramp
let start_error = abs(start_cm - cm_1u)
meas tran cm_settled when start_error=0.01 cross=last
let startup_settle_ns = 1e9*cm_settled - 20
let swing_cm = (v(wop) + v(won))/2
let swing_error = abs(swing_cm - v(wvm) - cm_1u)
meas tran swing_max max swing_cm from=20n to=1u
meas tran swing_min min swing_cm from=20n to=1u
meas tran swing_settled when swing_error=0.01 cross=last
let swing_cm_max = swing_max
let swing_cm_min = swing_min
let swing_settle_ns = 1e9*swing_settled - 130
* release of the gates, counted from the end of the supply ramp
let start_level = v(sst) - v(vramp)/2
meas tran start_fall when start_level=0 fall=last
let release_ns = 1e9*start_fall - 20
print startup_settle_ns swing_cm_max swing_cm_min swing_settle_ns release_ns
.endc
.end
