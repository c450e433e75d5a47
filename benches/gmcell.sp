gmcell testbench: gm, output resistance, common mode, input capacitance and power
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gmcell.spice

* SUPPLY AND BIAS MASTERS
* Every cell has its own master, so the stimulus of one cell cannot reach
* another through the shared ibias gate line.
vsup vdd 0 {vdd}
ibg vdd gbias 20u
xgbm1 gbias gbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbm2 gbias gbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibo vdd obias 20u
xobm1 obias obias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobm2 obias obias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibc vdd cbias 20u
xcbm1 cbias cbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbm2 cbias cbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibsu vdd sbias 20u
xsbm1 sbias sbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbm2 sbias sbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xgm gip gin gop gon gbias vddg 0 gmcell
vddg vddg 0 {vdd}
cgop gop 0 4p
cgon gon 0 4p
vgop gop vmb 0
vgon gon vmb 0

* OUTPUT: INPUTS AT VM, OUTPUTS ON THE HISTORY CAPACITORS
rop oip vmb 100
ron oin vmb 100
xout oip oin oop oon obias vddo 0 gmcell
vddo vddo 0 {vdd}
coop oop 0 4p
coon oon 0 4p
iod oon oop dc 0 ac 1

* COMMON MODE: SAME, CURRENT INTO BOTH OUTPUTS
rcp cip vmb 100
rcn cin vmb 100
xcm cip cin cop con cbias vddc 0 gmcell
vddc vddc 0 {vdd}
ccop cop 0 4p
ccon con 0 4p
icp 0 cop dc 0 ac 1
icn 0 con dc 0 ac 1

* START-UP: 20 NS SUPPLY RAMP WITH IBIAS PRESENT
vramp vramp 0 pwl(0 0 20n {vdd})
xsv1 svm svm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv2 svm svm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv3 svm svm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv4 svm svm vramp vramp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rsp sip svm 100
rsn sin svm 100
xsu sip sin sop son sbias vramp 0 gmcell
csop sop 0 4p
cson son 0 4p

* same, with the input common mode swinging nearly rail to rail after the ramp
ibw vdd wbias 20u
xwbm1 wbias wbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbm2 wbias wbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vwcm wcm svm pwl(0 0 25n 0 40n 0.9 70n -0.7 100n 0.5 130n 0)
rwp wip wcm 100
rwn win wcm 100
xswing wip win wop won wbias vramp 0 gmcell
cwop wop 0 4p
cwon won 0 4p

* same, with a differential kick during the ramp to look for a latch
ibk vdd kbias 20u
xkbm1 kbias kbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbm2 kbias kbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rkp kip svm 100
rkn kin svm 100
xkick kip kin kop kon kbias vramp 0 gmcell
ckop kop 0 4p
ckon kon 0 4p
* 100 uA for 20 ns puts about 0.9 V between the outputs
ikick kon kop pwl(0 0 25n 0 26n 100u 45n 100u 46n 0)

.control
set num_threads=1
op
let vm = v(vm)
let vout_cm = (v(oop) + v(oon))/2
let vout_offset_mv = 1e3*(vout_cm - vm)
let vout_diff_mv = 1e3*(v(oop) - v(oon))
let power_mw = -1e3*v(vddo)*i(vddo)
let op_ok = (vm gt 0.5) & (vm lt 1.1) & (abs(vout_offset_mv) lt 100)
print vm vout_cm vout_offset_mv vout_diff_mv power_mw op_ok

ac lin 1 40meg 40meg
let gm_ms = 2e3*real(i(vgop))
let gm_phase_deg = 180/pi*cph(i(vgop))
let cin_ff = 1e15*imag(-i(vgp)/v(gip))/(2*pi*40e6)
let gin_us = 1e6*real(-i(vgp)/v(gip))
print gm_ms gm_phase_deg cin_ff gin_us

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
let swing_error = abs(swing_cm - v(svm) - cm_1u)
meas tran swing_max max swing_cm from=20n to=1u
meas tran swing_min min swing_cm from=20n to=1u
meas tran swing_settled when swing_error=0.01 cross=last
let swing_cm_max = swing_max
let swing_cm_min = swing_min
let swing_settle_ns = 1e9*swing_settled - 130
print startup_settle_ns swing_cm_max swing_cm_min swing_settle_ns
.endc
.end
