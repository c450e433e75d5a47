clock generator started with its latches locked and en high from the outset
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/sampler.spice
.include $ROOT/ip/csbpf.spice
.include $ROOT/benches/clock.inc

.param period=625p
.param duty=0.5
.param ten=1.25n
.param enlow=1


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 15n 0 5p
wrdata clock_equal.dat v(ph1) v(ph2) v(ph3) v(ph4) v(en) v(clkp) v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vdd) v(xdut.itrue) v(xdut.icomp) v(xdut.qtrue) v(xdut.qcomp)
.endc

.end
