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
.include spice/comparator.spice
Xbias ibg1 ibg2 ibd vdd 0 bias
Xcmp inp inn vcm zero zerob chop chopb prst prstb latclk auxip auxin prep pren dec valid ibg1 ibg2 vdd 0 comparator
Xdcia prep pren auxp auxn win winb chop chopb rstb ibd vdd 0 dcia
Cwp prep 0 4f
Cwn pren 0 4f
Cwa auxip 0 6f
Cwb auxin 0 6f

* break at the aux gates, DC kept through the inductors
Lbp auxp auxip 1e6
Lbn auxn auxin 1e6
Cbp inj auxip 1
Cbn injn auxin 1
Vinjp inj 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac 0.5 180

.control
* The crossover is searched from 100 Hz, where the integrators give well over 100 dB.
let pm_deg = 0
ac dec 20 100 1e9
let tloop = -(v(auxp) - v(auxn))/(v(auxip) - v(auxin))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac crossover_hz when tdb=0
meas ac crossover_phase find tph at=crossover_hz
let pm_deg = 180 + crossover_phase
print pm_deg
.endc
.end
