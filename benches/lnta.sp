LNTA testbench: input match, transconductance and output port at 760 MHz
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/lnta.spice

* DEVICE UNDER TEST
xdut rfp rfn outp outn ibias vddl 0 lnta
vddl vddl 0 {vdd}
iref vddl ibias 20u  $ drawn from the LNTA supply, so power_mw includes it

* SOURCE
* Ideal 1:2 balun from 50 ohm, as its Thevenin equivalent with the centre grounded
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 1 180
rsp srcp blkp 50
rsn srcn blkn 50
cblkp blkp senp 100p
cblkn blkn senn 100p
vinp senp rfp 0
vinn senn rfn 0

* OUTPUT HOLD
* The sampler's common-mode inverters keep the outputs at VM, ten units per output
vddh vddh 0 {vdd}
voutp outp holdp 0
voutn outn holdn 0
xhnp1 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp2 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp3 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp4 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp5 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp6 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp7 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp8 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp9 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp10 holdp holdp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp1 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp2 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp3 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp4 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp5 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp6 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp7 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp8 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp9 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp10 holdp holdp vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn1 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn2 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn3 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn4 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn5 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn6 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn7 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn8 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn9 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn10 holdn holdn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn1 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn2 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn3 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn4 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn5 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn6 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn7 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn8 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn9 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpn10 holdn holdn vddh vddh sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* OPERATING POINT
op
let power = v(vddl)*(-i(vddl))*1e3
let dcp = -i(voutp)*1e6
let dcn = -i(voutn)*1e6
let dcworst = dcp
if abs(dcn) > abs(dcp)
  let dcworst = dcn
end
echo "power_mw = $&power"
echo "outp_dc_ua = $&dcp"
echo "outn_dc_ua = $&dcn"
echo "out_dc_ua = $&dcworst"
let vin = v(rfp)
let vop = v(outp)
echo "vin_dc_v = $&vin"
echo "vout_dc_v = $&vop"
set width=400
show m : vds vdsat id > lnta_op.txt

* INPUT PORT AND TRANSCONDUCTANCE
ac lin 1 760e6 760e6
let w = 2*pi*frequency
let yin = i(vinp)/v(rfp)
let gin = real(yin)*1e3
let cin = imag(yin)/w*1e15
let gm = abs(i(voutp)/v(rfp))*1e3
let gmph = 180/pi*cph(i(voutp)/v(rfp))
let gamma = abs((1/50 - yin)/(1/50 + yin))
let rl = -20*log10(gamma)
let hsrc = abs(v(outp)-v(outn))/2
echo "gin_ms = $&gin"
echo "cin_ff = $&cin"
echo "gm_ms = $&gm"
echo "gm_phase_deg = $&gmph"
echo "rl_db = $&rl"

* NOISE
* The source resistors are held at 290 K while the circuit runs at the corner temperature.
* nf_db, the LNTA alone, comes from the contributors with the output hold left out.
* The source share is checked against 4kT0R times the gain from one generator, half the
* differential gain of the run above.
let dtsrc = 16.85 - $temp
alter rsp dtemp = $&dtsrc
alter rsn dtemp = $&dtsrc
set sqrnoise
noise v(outp,outn) vsp lin 1 760e6 760e6 1
print all > lnta_noise.txt
let nsrc = onoise_rsp + onoise_rsn
let nfheld = 10*log10(onoise_spectrum/nsrc)
let srccheck = onoise_rsp/(4*1.380649e-23*290*50*ac1.hsrc^2)
echo "nf_with_hold_db = $&nfheld"
echo "source_share_check = $&srccheck"
alter rsp dtemp = 0
alter rsn dtemp = 0

* OUTPUT PORT
* The hold stays connected, so the admittance is taken from the current into the LNTA output alone
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1e6 1e6
let yout = -i(voutp)/v(outp)
let rout = 1/real(yout)*1e-3
echo "rout_kohm = $&rout"
ac lin 1 760e6 760e6
let w = 2*pi*frequency
let yout = -i(voutp)/v(outp)
let routrf = 1/real(yout)*1e-3
let cout = imag(yout)/w*1e15
echo "rout_rf_kohm = $&routrf"
echo "cout_ff = $&cout"
.endc
.end
