Matched 3 dB resistive pad between 50 ohm terminations
.param tsource=0
vsource emf 0 dc 0 ac 1
rsourcep emf in 50 dtemp={tsource}
rseries1 in mid 8.5786
rshunt mid 0 141.42
rseries2 mid out 8.5786
rload out 0 50 noisy=0
.control
set filetype=ascii
set sqrnoise
noise v(out) vsource lin 1 1e6 1e6 1
write pad.raw
.endc
.end
