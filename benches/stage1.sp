Iniphase sampler alone, one charge impulse into stage 1
.param vdd=1.8 frf=760e6 prf_dbm=-200 duty=0.5 ten=1n bw1=0 bw0=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/lnta.spice
.include $ROOT/ip/gmbias.spice
.include $ROOT/ip/gmcell.spice
.include $ROOT/benches/drive.inc
vsupply vdd 0 {vdd}

* PHASES
* Four 25% phases with 80 ps edges (64 ps from 10 to 90%) through 30 ohm and 16 ps of gap at
* mid-supply, about what the clock generator gives at tt
.param tphase=312.5p tedge=80p tgap=16p
vphase1 phase1 0 pulse(0 {vdd} {0*tphase} {tedge} {tedge} {tphase-tedge-tgap} {4*tphase})
vphase2 phase2 0 pulse(0 {vdd} {1*tphase} {tedge} {tedge} {tphase-tedge-tgap} {4*tphase})
vphase3 phase3 0 pulse(0 {vdd} {2*tphase} {tedge} {tedge} {tphase-tedge-tgap} {4*tphase})
vphase4 phase4 0 pulse(0 {vdd} {3*tphase} {tedge} {tedge} {tphase-tedge-tgap} {4*tphase})
rphase1 phase1 ph1 30
rphase2 phase2 ph2 30
rphase3 phase3 ph3 30
rphase4 phase4 ph4 30

* SAMPLER IN ITS CHAIN PLACE
* The LNTA drives it, the stage-2 gm-cells load it, and the phase lines carry their share of
* the top-level wiring
xlnta rfp rfn lnp lnn ibias vdd 0 lnta
xsampler lnp lnn ph1 ph2 ph3 ph4 bw1 bw0 s1ip s1qp s1in s1qn vdd 0 sampler
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmbias
xgmi2 s1ip s1in s2ip s2in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq2 s1qp s1qn s2qp s2qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
cs2ip s2ip 0 4p
cs2qp s2qp 0 4p
cs2in s2in 0 4p
cs2qn s2qn 0 4p
cwph1 ph1 0 25f
cwph2 ph2 0 25f
cwph3 ph3 0 25f
cwph4 ph4 0 25f
cwlnp lnp 0 10f
cwlnn lnn 0 10f

* IMPULSE
* 1 mA for 80 ps puts 80 fC into I+ and takes it from I-
vkick1 kick1 0 pulse(0 1 15n 20p 20p 60p 1)
gkick1 s1in s1ip kick1 0 1m

.save v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(s1ip) v(s1qp) v(s1in) v(s1qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 28n 0 10p
wrdata pole.dat v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(s1ip) v(s1qp) v(s1in) v(s1qn)
.endc
.end
