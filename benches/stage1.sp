Iniphase sampler in its chain place, one charge impulse into stage 1
.param vdd=1.8 frf=760e6 prf_dbm=-200 duty=0.5 ten=1n bw1=0 bw0=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/lnta.spice
.include $ROOT/ip/gmbias.spice
.include $ROOT/ip/gmcell.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/csbpf.spice
.include $ROOT/benches/drive.inc
vsupply vdd 0 {vdd}

* PHASES
* The clock generator of the chain makes the four phases from the 1.6 GHz clock of drive.inc,
* so the sampler sees the edges and gaps of the corner. en rises at 1 ns, long before the kick.
xclock clkp clkn en ph1 ph2 ph3 ph4 vdd 0 clkgen

* SAMPLER IN ITS CHAIN PLACE
* The LNTA drives it, the stage-2 gm-cells load it, and the phase lines carry the same loads
* as in the chain: stage 2 on the gm-cell outputs, stages 3 and 4 with their nodes held at
* VM, and the 110 fF of clock trunk of the top level on each phase
xlnta rfp rfn lnp lnn ibias vdd 0 lnta
xsampler lnp lnn ph1 ph2 ph3 ph4 bw1 bw0 s1ip s1qp s1in s1qn vdd 0 sampler
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmbias
xgmi2 s1ip s1in s2ip s2in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq2 s1qp s1qn s2qp s2qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xbpf2 s2ip s2qp s2in s2qn ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf
xbpf3 vm vm vm vm ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf
xbpf4 vm vm vm vm ph1 ph2 ph3 ph4 bw1 bw0 0 csbpf cr_side=3.23
cwph1 ph1 0 110f
cwph2 ph2 0 110f
cwph3 ph3 0 110f
cwph4 ph4 0 110f
cwlnp lnp 0 10f
cwlnn lnn 0 10f

* VM REFERENCE
* One common-mode inverter unit holds the stage 3 and 4 switch channels near mid-supply
xvmn vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvmp vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvm vm 0 100p

* IMPULSE
* 1 mA for 80 ps puts 80 fC into I+ and takes it from I-
vkick1 kick1 0 pulse(0 1 15n 20p 20p 60p 1)
gkick1 s1in s1ip kick1 0 1m

.save v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(s1ip) v(s1qp) v(s1in) v(s1qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* en is low, so every switch is on and the common-mode inverters carry the sampler's current
op
set width=400
show m : vds vdsat id > stage1_op.txt

tran 10p 28n 0 10p
wrdata pole.dat v(ph1) v(ph2) v(ph3) v(ph4) v(kick1) v(s1ip) v(s1qp) v(s1in) v(s1qn)
.endc
.end
