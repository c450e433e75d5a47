Balanced source into unequal terminations, read differentially
* One emf drives both 50 ohm source resistors through a noiseless inverting copy, as in the
* front deck of the noise bench; the n side ends in 55 ohm so the two halves differ.
.param tsource=0
vemf emfp 0 dc 0 ac 1
eemf emfn 0 emfp 0 -1
rsourcep emfp inp 50 dtemp={tsource}
rsourcen emfn inn 50 dtemp={tsource}
rloadp inp 0 50 noisy=0
rloadn inn 0 55 noisy=0
.control
set filetype=ascii
set sqrnoise
noise v(inp,inn) vemf lin 1 1e6 1e6 1
write balanced.raw
.endc
.end
