* SUPPLY AND BIAS
* The bias master stands in for the one in the LNTA
vsupply vdd 0 {vdd}
iref vdd ibias 20u
xmaster1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GM-CELL INPUTS
* The gm-cell inputs couple through MIM capacitors, so their DC level is free
vinput input 0 dc 0 ac 0
einputip gip 0 input 0 0.5
einputin gin 0 input 0 -0.5
vinputq gq 0 0

* STAGE IN PH1
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
xgmbias ibias gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmbias
xgmi gip gin sip sin gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xgmq gq gq sqp sqn gtn gtp gbn gbp gcn gcp gstart gstartb vdd 0 gmcell
xbpf sip sqp sin sqn ph1 ph2 ph3 ph4 0 0 0 csbpf
vdrive drive 0 dc 0 ac 0
xhold sip sqp sin sqn hip hqp hin hqn drive noise_hold
