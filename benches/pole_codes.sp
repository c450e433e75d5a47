Iniphase CS-BPF poles at bandwidth codes 01, 10 and 11, one charge impulse into each stage in place
.param vdd=1.8 frf=760e6 prf_dbm=-200 duty=0.5 ten=1n bw1=0 bw0=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/drive.inc
vsupply vdd 0 {vdd}

* CHAIN
* The top level wired from its blocks, so that the impulses can reach the history nodes
xlnta rfp rfn lnp lnn ibias vdd 0 lnta
xclock clkp clkn en ph1 ph2 ph3 ph4 vdd 0 clkgen
xsampler lnp lnn ph1 ph2 ph3 ph4 bw1 bw0 s1ip s1qp s1in s1qn vdd 0 sampler
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmbias
xgmi2 s1ip s1in s2ip s2in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq2 s1qp s1qn s2qp s2qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xbpf2 s2ip s2qp s2in s2qn ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf
xgmi3 s2ip s2in s3ip s3in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq3 s2qp s2qn s3qp s3qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xbpf3 s3ip s3qp s3in s3qn ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf
xgmi4 s3ip s3in s4ip s4in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq4 s3qp s3qn s4qp s4qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xbpf4 s4ip s4qp s4in s4qn ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf cr_side=3.23
cwph1 ph1 0 110f
cwph2 ph2 0 110f
cwph3 ph3 0 110f
cwph4 ph4 0 110f
cwlnp lnp 0 10f
cwlnn lnn 0 10f
cloadip s4ip 0 100f
cloadin s4in 0 100f
cloadqp s4qp 0 100f
cloadqn s4qn 0 100f

* IMPULSES
* 1 mA for 80 ps puts 80 fC into I+ and takes it from I-, about 20 mV on 4 pF. Stage 4 goes
* first, because a kick into one stage also drives the stages after it.
vkick4 kick4 0 pulse(0 1 10n 20p 20p 60p 1)
vkick3 kick3 0 pulse(0 1 22n 20p 20p 60p 1)
vkick2 kick2 0 pulse(0 1 34n 20p 20p 60p 1)
vkick1 kick1 0 pulse(0 1 46n 20p 20p 60p 1)
gkick4 s4in s4ip kick4 0 1m
gkick3 s3in s3ip kick3 0 1m
gkick2 s2in s2ip kick2 0 1m
gkick1 s1in s1ip kick1 0 1m

.save v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(kick2) v(kick3) v(kick4)
.save v(s1ip) v(s1qp) v(s1in) v(s1qn) v(s2ip) v(s2qp) v(s2in) v(s2qn)
.save v(s3ip) v(s3qp) v(s3in) v(s3qn) v(s4ip) v(s4qp) v(s4in) v(s4qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 01
tran 10p 58n 0 10p
wrdata pole01.dat v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(kick2) v(kick3) v(kick4) v(s1ip) v(s1qp) v(s1in) v(s1qn) v(s2ip) v(s2qp) v(s2in) v(s2qn) v(s3ip) v(s3qp) v(s3in) v(s3qn) v(s4ip) v(s4qp) v(s4in) v(s4qn)

* code 10
alterparam bw1=1
alterparam bw0=0
reset
tran 10p 58n 0 10p
wrdata pole10.dat v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(kick2) v(kick3) v(kick4) v(s1ip) v(s1qp) v(s1in) v(s1qn) v(s2ip) v(s2qp) v(s2in) v(s2qn) v(s3ip) v(s3qp) v(s3in) v(s3qn) v(s4ip) v(s4qp) v(s4in) v(s4qn)

* code 11
alterparam bw0=1
reset
tran 10p 58n 0 10p
wrdata pole11.dat v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(kick2) v(kick3) v(kick4) v(s1ip) v(s1qp) v(s1in) v(s1qn) v(s2ip) v(s2qp) v(s2in) v(s2qn) v(s3ip) v(s3qp) v(s3in) v(s3qn) v(s4ip) v(s4qp) v(s4in) v(s4qn)
.endc
.end
