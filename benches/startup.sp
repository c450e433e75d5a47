Iniphase start-up after a 20 ns supply ramp
.param vdd=1.8 frf=760e6 prf_dbm=-200 duty=0.5 ten=30n bw1=0 bw0=0 vstart={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/iniphase.spice
.include $ROOT/benches/drive.inc
vsupply vdd 0 pwl(0 {vstart} 20n {vdd})

xdut rfp rfn clkp clkn en ibias bw1 bw0 outip outin outqp outqn vdd 0 iniphase
cloadip outip 0 100f
cloadin outin 0 100f
cloadqp outqp 0 100f
cloadqn outqn 0 100f

.save v(vdd) v(xdut.s1ip) v(xdut.s1qp) v(xdut.s1in) v(xdut.s1qn) v(xdut.s2ip) v(xdut.s2qp) v(xdut.s2in) v(xdut.s2qn)
.save v(xdut.s3ip) v(xdut.s3qp) v(xdut.s3in) v(xdut.s3qn) v(outip) v(outqp) v(outin) v(outqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the full-supply operating point first, to tell a settled node from a latched one
op
let stage1_cm = (v(xdut.s1ip) + v(xdut.s1qp) + v(xdut.s1in) + v(xdut.s1qn)) / 4
let stage2_cm = (v(xdut.s2ip) + v(xdut.s2qp) + v(xdut.s2in) + v(xdut.s2qn)) / 4
let stage3_cm = (v(xdut.s3ip) + v(xdut.s3qp) + v(xdut.s3in) + v(xdut.s3qn)) / 4
let stage4_cm = (v(outip) + v(outqp) + v(outin) + v(outqn)) / 4
wrdata startup_op.dat stage1_cm stage2_cm stage3_cm stage4_cm

* en stays low through the ramp and rises at 30 ns
alterparam vstart=0
reset
tran 10p 250n 0 10p
let supply = v(vdd)
let stage1_cm = (v(xdut.s1ip) + v(xdut.s1qp) + v(xdut.s1in) + v(xdut.s1qn)) / 4
let stage2_cm = (v(xdut.s2ip) + v(xdut.s2qp) + v(xdut.s2in) + v(xdut.s2qn)) / 4
let stage3_cm = (v(xdut.s3ip) + v(xdut.s3qp) + v(xdut.s3in) + v(xdut.s3qn)) / 4
let stage4_cm = (v(outip) + v(outqp) + v(outin) + v(outqn)) / 4
wrdata startup.dat supply stage1_cm stage2_cm stage3_cm stage4_cm
.endc
.end
