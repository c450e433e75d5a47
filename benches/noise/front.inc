* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 20u

* RF SOURCE
* One input source drives the balun, the n side through a noiseless inverting copy. The
* source resistors are held at 290 K, because ngspice adds dtemp to the circuit temperature.
vemf emfp 0 dc 0 ac 1
eemf emfn 0 emfp 0 -1
rsourcep emfp sourcep 50 dtemp={tsource}
rsourcen emfn sourcen 50 dtemp={tsource}
cblockp sourcep rfp 100p
cblockn sourcen rfn 100p

* LNTA AND SAMPLER IN PH1
xlnta rfp rfn lnp lnn ibias vdd 0 lnta
cwlnp lnp 0 10f
cwlnn lnn 0 10f
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
xsampler lnp lnn ph1 ph2 ph3 ph4 0 0 s1ip s1qp s1in s1qn vdd 0 sampler

* STAGE-2 GM-CELLS AS THE LOAD
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmbias
xgmi2 s1ip s1in s2ip s2in gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq2 s1qp s1qn s2qp s2qn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
cholds2ip s2ip 0 1n
cholds2qp s2qp 0 1n
cholds2in s2in 0 1n
cholds2qn s2qn 0 1n

* STAGE-1 NODES
vdrive drive 0 dc 0 ac 0
xhold s1ip s1qp s1in s1qn hip hqp hin hqn drive noise_hold
