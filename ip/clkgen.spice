* INVERTER
* Low-Vt nfet, because the regular one barely conducts at mid-supply at ss_cold
.subckt clkgen_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* PHASE DRIVER
* Regular-Vt nfet on purpose: it starts later on a slow predriver edge at ss_cold than at ff_hot,
* which offsets the corner spread of the interlock delay. Drains on the inner strips.
.subckt clkgen_drive a y vdd vss wn=10 wp=20 nf=4
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf}
+ ad={0.29*wn/2} as={0.29*wn*(nf/2+1)/nf} pd={nf*(wn/nf+0.29)} ps={(nf+2)*(wn/nf+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf}
+ ad={0.29*wp/2} as={0.29*wp*(nf/2+1)/nf} pd={nf*(wp/nf+0.29)} ps={(nf+2)*(wp/nf+0.29)}
.ends clkgen_drive

* NAND2
* Input a sits next to the output
.subckt clkgen_nand2 a b y vdd vss wn=2 wp=2
xna y a n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* INTERLOCKED PREDRIVER
* y = not (a and b or r). a is the decoded phase, b the predriver of the previous phase and r
* the reset. y falls only once the previous predriver has risen, so a phase line rises only
* after its neighbour has begun to fall. The late input b sits next to the output. The end of
* a phase goes through the a pfet alone; the b pfet only holds y high and r cuts it off,
* because a is held high while r is high.
.subckt clkgen_aoi a b r y vdd vss wn=8 wp=16 wh=4 wr=4
xnb y b n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna n1 a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnr y r vss vss sky130_fd_pr__nfet_01v8_lvt w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpr p1 r vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={0.29*wh} as={0.29*wh} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wh} l=0.15 ad={0.29*wh} as={0.29*wh} pd={2*(wh+0.29)} ps={2*(wh+0.29)}
.ends clkgen_aoi

* CLOCKED INVERTER WITH ENABLE
* Drives y from a while ck is high (ckb low) and enn is high (enp low), used in the enable flip-flop
.subckt clkgen_cinv a y ck ckb enn enp vdd vss wn=2 wp=4
xpe p1 enp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd p2 a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y ckb p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnc y ck n2 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd n2 a n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xne n1 enn vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clkgen_cinv

* CLOCKED INVERTER
.subckt clkgen_cinv2 a y ck ckb vdd vss wn=2 wp=4
xpd p2 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y ckb p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnc y ck n2 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clkgen_cinv2

* DIVIDER LATCH
* Transparent while ck is high. The keeper is a cross-coupled pair switched on only while the
* latch holds, so it never fights the input stage and pulls equal rails apart. Its t-low side
* is slightly stronger, so equal rails resolve towards the reset state. Reset overpowers the
* input stage while en is low, because a third device in the input stack left the divider
* unable to toggle at ss_cold.
.subckt clkgen_latch d db t c ck ckb enp enn vdd vss
xint d c ck ckb vdd vss clkgen_cinv2 wn=3 wp=12
xinc db t ck ckb vdd vss clkgen_cinv2 wn=3 wp=12
xkh kh ck vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xkpt t c kh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpc c t kh vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xknt t c kf vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xknc c t kf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkf kf ckb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrt t enp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc c enn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends clkgen_latch

* CLOCKGEN
.subckt clkgen clkp clkn en ph1 ph2 ph3 ph4 vdd vss

* CLOCK INPUT BUFFERS
xbp1 clkp ckpb vdd vss clkgen_inv wn=1.5 wp=4
xbp2 ckpb ckp vdd vss clkgen_inv wn=5 wp=14
xbn1 clkn cknb vdd vss clkgen_inv wn=1.5 wp=4
xbn2 cknb ckn vdd vss clkgen_inv wn=5 wp=14

* ENABLE RETIMING
* en clears the flip-flop at once and its release reaches the divider just after ckp falls,
* while the I latch holds, so the first I transition always gets a full half period.
xmr mb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc mb ckp ms vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme ms en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi mb m vdd vss clkgen_inv wn=0.5 wp=1
xmf m mb ckn ckp vdd vss vdd vss clkgen_cinv wn=0.42 wp=0.42
xsr sb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl m sb ckn ckp vdd vss vdd vss clkgen_cinv wn=1 wp=1
xsf enn sb ckp ckn vdd vss vdd vss clkgen_cinv wn=0.42 wp=0.42
xsi sb enn vdd vss clkgen_inv wn=4 wp=11
xsp enn enp vdd vss clkgen_inv wn=2 wp=4
xrr enn r vdd vss clkgen_inv wn=3 wp=8

* DIVIDER
* I takes the inverse of Q on the rising edge of ckp and Q copies I on the falling edge, so
* the state steps (0,0) (1,0) (1,1) (0,1) once per half period of the input clock.
xlati qcomp qtrue itrue icomp ckp ckn enp enn vdd vss clkgen_latch
xlatq itrue icomp qtrue qcomp ckn ckp enp enn vdd vss clkgen_latch

* PHASE DECODE
* The low-Vt nfets put the threshold well below mid-supply, so a decoded phase rises early and
* falls late. Neighbouring decodes overlap, and the interlock below sets the gap. While en is
* low every decoded phase is held high.
xd1 itrue qcomp n1 vdd vss clkgen_nand2 wn=3 wp=3
xd2 qtrue itrue n2 vdd vss clkgen_nand2 wn=3 wp=3
xd3 icomp qtrue n3 vdd vss clkgen_nand2 wn=3 wp=3
xd4 qcomp icomp n4 vdd vss clkgen_nand2 wn=3 wp=3
xa1 n1 enn a1 vdd vss clkgen_nand2 wn=10 wp=16
xa2 n2 enn a2 vdd vss clkgen_nand2 wn=10 wp=16
xa3 n3 enn a3 vdd vss clkgen_nand2 wn=10 wp=16
xa4 n4 enn a4 vdd vss clkgen_nand2 wn=10 wp=16

* PREDRIVERS
* Each predriver waits for the predriver of the previous phase, so the gap is one gate delay
* and follows the corner. While en is low r holds every predriver low and every phase high.
* The reset nfet grows with the final driver gate, so the phases are high within the first half
* LO period of a run at ss_cold.
xb1 a1 b4 r b1 vdd vss clkgen_aoi wn=47 wp=94 wh=4 wr=6
xb2 a2 b1 r b2 vdd vss clkgen_aoi wn=47 wp=94 wh=4 wr=6
xb3 a3 b2 r b3 vdd vss clkgen_aoi wn=47 wp=94 wh=4 wr=6
xb4 a4 b3 r b4 vdd vss clkgen_aoi wn=47 wp=94 wh=4 wr=6

* PHASE DRIVERS
* About 1.16 pF of switch gates and wiring per line at tt. The pfet is about four times the
* nfet, which balances rise and fall at ss_cold, where the regular pfet is weakest. A wider
* nfet ends the old phase sooner and widens the gap, so the nfet width trims the gap (about
* 1 ps per um). 61.15 um puts it at 5 ps at ff_hot and 35 ps at ss_cold, the two ends of the
* clock budget, and a stronger pfet would close it at ff_hot. The drivers are sized for the
* share to finish at ss_cold, not for the edges alone, because unfinished shares pull the slow
* centres down.
xc1 b1 ph1 vdd vss clkgen_drive wn=61.15 wp=247 nf=6
xc2 b2 ph2 vdd vss clkgen_drive wn=61.15 wp=247 nf=6
xc3 b3 ph3 vdd vss clkgen_drive wn=61.15 wp=247 nf=6
xc4 b4 ph4 vdd vss clkgen_drive wn=61.15 wp=247 nf=6

.ends clkgen
