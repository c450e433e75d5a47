* RF SOURCE
* 50 ohm source through an ideal 1:2 balun, written as its Thevenin equivalent (100 ohm
* differential, centre grounded), then 100 pF DC blocks. vav is the available voltage.
.param vav={sqrt(200*pwr(10, prf_dbm/10)*1e-3)}
vemfp emfp 0 sin(0 {vav} {frf})
vemfn emfn 0 sin(0 {-vav} {frf})
rsourcep emfp sourcep 50
rsourcen emfn sourcen 50
cblockp sourcep blockp 100p
cblockn sourcen blockn 100p
vportp blockp rfp 0
vportn blockn rfn 0

* CLOCK
* 1.6 GHz, rail to rail, 40 ps edges, through 50 ohm; duty is the high share of clkp
.param tclk=625p tedge=40p
vclockp clockp 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tclk-tedge} {tclk})
vclockn clockn 0 pulse({vdd} 0 0 {tedge} {tedge} {duty*tclk-tedge} {tclk})
rclockp clockp clkp 50
rclockn clockn clkn 50

* CONTROLS
ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
iref vdd ibias 20u
vbw1 bw1 0 {bw1*vdd}
vbw0 bw0 0 {bw0*vdd}
