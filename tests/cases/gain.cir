Noiseless gain block between 50 ohm terminations
.param tsource=0
vsource emf 0 dc 0 ac 1
rsourcep emf in 50 dtemp={tsource}
rinput in 0 50 noisy=0
egain out 0 in 0 10
rload out 0 50 noisy=0
.control
set filetype=ascii
set sqrnoise
noise v(out) vsource lin 1 1e6 1e6 1
write gain.raw
.endc
.end
