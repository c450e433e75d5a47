.subckt iniphase rfp rfn clkp clkn en ibias bw1 bw0 outip outin outqp outqn vdd vss

* FRONT END
xlnta rfp rfn lnp lnn ibias vdd vss lnta
xclock clkp clkn en ph1 ph2 ph3 ph4 vdd vss clkgen
xsampler lnp lnn ph1 ph2 ph3 ph4 bw1 bw0 s1ip s1qp s1in s1qn vdd vss sampler

* GM-CELL BIAS
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmbias

* STAGE 2
xgmi2 s1ip s1in s2ip s2in gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xgmq2 s1qp s1qn s2qp s2qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xbpf2 s2ip s2qp s2in s2qn ph1 ph2 ph3 ph4 bw1 bw0 vss csbpf

* STAGE 3
xgmi3 s2ip s2in s3ip s3in gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xgmq3 s2qp s2qn s3qp s3qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xbpf3 s3ip s3qp s3in s3qn ph1 ph2 ph3 ph4 bw1 bw0 vss csbpf

* STAGE 4
xgmi4 s3ip s3in outip outin gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xgmq4 s3qp s3qn outqp outqn gtn gtp gbn gbp gcn gcp gstart gstartb vdd vss gmcell
xbpf4 outip outqp outin outqn ph1 ph2 ph3 ph4 bw1 bw0 vss csbpf cr_side=3.23

* WIRING
* Clock trunk from the clock generator beside the sampler to the fourth stage, with the four
* 196 um cells stacked and the gm-cells between them. That is about 0.75 mm of 2 um m3 between
* vss shields, 143 fF per mm in Magic. The phase bus inside each stage is carried by the stage.
cwph1 ph1 vss 110f
cwph2 ph2 vss 110f
cwph3 ph3 vss 110f
cwph4 ph4 vss 110f
* LNTA outputs to the mixer
cwlnp lnp vss 10f
cwlnn lnn vss 10f

.ends
