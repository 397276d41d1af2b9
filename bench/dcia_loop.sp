DCIA offset loop gain, null window

* supply and reference
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.5
Lsup vs1 vdd 2n
Vref rsrc 0 {vref}
Rref rsrc vr1 10
Lref vr1 vref 2n
Xvcm vref vcm 0 vcm_gen

* null window: inputs at vcm, first stage zeroed, reset open, window closed
Vin vin 0 0.6
Rinp vin inp 100
Rinn vin inn 100
Vzero zero 0 {vdd}
Vzerob zerob 0 0
Vprst prst 0 0
Vprstb prstb 0 {vdd}
Vlat latclk 0 0
Vwin win 0 {vdd}
Vwinb winb 0 0
Vrst rstb 0 {vdd}
Vchop chop 0 0
Vchopb chopb 0 {vdd}

* blocks
Xbias ibg1 ibg2 ibd vdd 0 bias
Xcore inp inn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd 0 cmp_core

* The loop runs inside the core, so it is not cut. Two differential current injections, one at the
* DCIA's input (prep, pren) and one at its output (auxp, auxn), each give the gain of one half of the
* loop, and the loop gain is their product.
Ipp 0 xcore.prep dc 0 ac 0
Ipn 0 xcore.pren dc 0 ac 0 180
Iap 0 xcore.auxp dc 0 ac 0
Ian 0 xcore.auxn dc 0 ac 0 180

.control
* The crossover is searched from 100 Hz, where the integrators give well over 100 dB.
let pm_deg = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 20 100 1e9
let forward = (v(xcore.auxp) - v(xcore.auxn))/(v(xcore.prep) - v(xcore.pren))
set fplot = $curplot
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @iap[acmag] = 1
alter @ian[acmag] = 1
ac dec 20 100 1e9
let tloop = -{$fplot}.forward*(v(xcore.prep) - v(xcore.pren))/(v(xcore.auxp) - v(xcore.auxn))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac crossover_hz when tdb=0
meas ac crossover_phase find tph at=crossover_hz
let pm_deg = 180 + crossover_phase
let pm_deg = pm_deg - 360*floor(pm_deg/360 + 0.5)
print pm_deg
rusage
.endc
.end
