clock generator with its phase-line loads, en swept over one input period
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/sampler.spice
.include $ROOT/ip/csbpf.spice
.include $ROOT/benches/clock.inc

.param period=625p
.param duty=0.5
.param ten=1.25n
.param enlow=0


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EN POSITIONS
let position = 0
while position < 8
  let start = 1.25e-9 + position * 78.125e-12
  let stop = start + 15e-9
  alterparam ten = $&start
  reset
  tran 2p $&stop 0 5p
  wrdata clock_{$&position}.dat v(ph1) v(ph2) v(ph3) v(ph4) v(en) v(clkp) v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vdd) v(xdut.itrue) v(xdut.icomp) v(xdut.qtrue) v(xdut.qcomp)
  destroy all
  let position = position + 1
end

* INPUT DUTY 50.5 PERCENT
alterparam ten = 1.25e-9
alterparam duty = 0.505
reset
tran 2p 16.25n 0 5p
wrdata clock_duty.dat v(ph1) v(ph2) v(ph3) v(ph4) v(en) v(clkp) v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vdd) v(xdut.itrue) v(xdut.icomp) v(xdut.qtrue) v(xdut.qcomp)

.endc

.end
