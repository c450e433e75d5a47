* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* Complementary pulses with 40 ps edges through 50 ohm; duty is measured at mid-supply
vclkp clkp_src 0 pulse(0 {vdd} 100p 40p 40p {duty*period-40p} {period})
vclkn clkn_src 0 pulse({vdd} 0 100p 40p 40p {duty*period-40p} {period})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* ENABLE
ven en_src 0 pulse({enlow*vdd} {vdd} {ten} 40p 40p 1 2)
ren en_src en 50

xdut clkp clkn en drive1 drive2 drive3 drive4 vdd 0 clkgen

* LINE CURRENT SENSES
vsense1 drive1 ph1 0
vsense2 drive2 ph2 0
vsense3 drive3 ph3 0
vsense4 drive4 ph4 0

* VM REFERENCE
* One common-mode inverter unit sets the switch channels at VM at every corner
xvmn vm vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvmp vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvm vm 0 100p

* PHASE LINE LOADS
* The mixer and all four CS-BPF stages as drawn in the chain, with their nodes held at VM,
* plus the clock trunk of the top level
xsampler vm vm ph1 ph2 ph3 ph4 0 0 s1ip s1qp s1in s1qn vdd 0 sampler
xbpf2 vm vm vm vm ph1 ph2 ph3 ph4 0 0 0 csbpf
xbpf3 vm vm vm vm ph1 ph2 ph3 ph4 0 0 0 csbpf
xbpf4 vm vm vm vm ph1 ph2 ph3 ph4 0 0 0 csbpf cr_side=3.23
cwire1 ph1 0 110f
cwire2 ph2 0 110f
cwire3 ph3 0 110f
cwire4 ph4 0 110f

* LOCKED START STATE
* Every run begins from both I rails low and both Q rails high, the state that locks a divider
* without regenerative keepers, and en low must clear it
.ic v(xdut.itrue)=0 v(xdut.icomp)=0 v(xdut.qtrue)=1.5 v(xdut.qcomp)=1.5 v(xdut.mb)=0 v(xdut.sb)=0

.save v(ph1) v(ph2) v(ph3) v(ph4) v(en) v(clkp) v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vdd)
+ v(xdut.itrue) v(xdut.icomp) v(xdut.qtrue) v(xdut.qcomp)
