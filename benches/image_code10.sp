Iniphase image rejection at bandwidth code 10, 760 then 840 MHz on one mismatch sample
.param vdd=1.8 frf=760e6 prf_dbm=-50 duty=0.505 ten=1n bw1=1 bw0=0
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

.save v(emfp) v(emfn) v(outip) v(outin) v(xdut.s1ip) v(xdut.s1in)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* clkp duty at the 50.5% end of its range, where the phase widths differ most. The wider
* codes settle sooner than code 00, so the window is one IF period after 61 ns.
tran 10p 86n 0 10p
wrdata wanted.dat v(emfp) v(emfn) v(outip) v(outin) v(xdut.s1ip) v(xdut.s1in)
alterparam frf=840e6
reset
tran 10p 86n 0 10p
wrdata image.dat v(emfp) v(emfn) v(outip) v(outin) v(xdut.s1ip) v(xdut.s1in)
.endc
.end
