Iniphase chain, 760 MHz at -50 dBm available, bw 00
.param vdd=1.8 frf=760e6 prf_dbm=-50 duty=0.5 ten=1n bw1=0 bw0=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/iniphase.spice
.include $ROOT/benches/drive.inc
vsupply vdd 0 {vdd}

* DEVICE AND LOADS
xdut rfp rfn clkp clkn en ibias bw1 bw0 outip outin outqp outqn vdd 0 iniphase
cloadip outip 0 100f
cloadin outin 0 100f
cloadqp outqp 0 100f
cloadqn outqn 0 100f

.save v(emfp) v(emfn) v(rfp) v(rfn) i(vportp) i(vportn) v(outip) v(outin) v(outqp) v(outqn)
.save i(vsupply) v(vdd) v(xdut.s1ip) v(xdut.s1qp) v(xdut.s1in) v(xdut.s1qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* en rises at 1 ns; the last 100 ns (four IF periods) follow 50 ns of settling
tran 10p 151n 0 10p
wrdata chain.dat v(emfp) v(emfn) v(rfp) v(rfn) i(vportp) i(vportn) v(outip) v(outin) v(outqp) v(outqn) i(vsupply) v(vdd) v(xdut.s1ip) v(xdut.s1qp) v(xdut.s1in) v(xdut.s1qn)
.endc
.end
