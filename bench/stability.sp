Phase margins of the DCIA amplifier and the CMFB loops

* supply and reference
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.5
Lsup vs1 vdd 2n
Vref rsrc 0 {vref}
Rref rsrc vr1 10
Lref vr1 vref 2n
Xvcm vref vcm 0 vcm_gen

* null configuration, window switched by the control block
Vin vin 0 0.6
Rinp vin inp 100
Rinn vin inn 100
Vzero zero 0 {vdd}
Vzerob zerob 0 0
Vprst prst 0 0
Vprstb prstb 0 {vdd}
Vlat latclk 0 0
Vwin win 0 0
Vwinb winb 0 {vdd}
Vrst rstb 0 {vdd}
Vchop chop 0 0
Vchopb chopb 0 {vdd}

* blocks
Xbias ibg1 ibg2 ibd vdd 0 bias
Xcore inp inn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd 0 cmp_core

* Tie the summing nodes to prep through 1 Tohm so that the hold case has a DC solution.
Rholdp xcore.xdcia_sp xcore.prep 1e12
Rholdn xcore.xdcia_sn xcore.pren 1e12

* Each loop is broken by two current injections, one at each end of the forward path.
* The loop gain is the product of the two measured gains, so no node is cut.
Isp 0 xcore.xdcia_sp dc 0 ac 0
Isn 0 xcore.xdcia_sn dc 0 ac 0 180
Iop 0 xcore.xdcia_op dc 0 ac 0
Ion 0 xcore.xdcia_on dc 0 ac 0 180
Icop 0 xcore.xdcia_op dc 0 ac 0
Icon 0 xcore.xdcia_on dc 0 ac 0
Icmy 0 xcore.xdcia_cmy dc 0 ac 0
Ig1p 0 xcore.xcmp_g1p dc 0 ac 0
Ig1n 0 xcore.xcmp_g1n dc 0 ac 0
Ig1c 0 xcore.xcmp_xgm1_cmfb dc 0 ac 0
Ig2p 0 xcore.prep dc 0 ac 0
Ig2n 0 xcore.pren dc 0 ac 0
Ig2c 0 xcore.xcmp_xgm2_pb dc 0 ac 0

.control
* A loop whose crossover is not found reports a margin of 0.
* The continuous phase can start a turn away, so each margin is brought into -180 to 180 degrees.
set fmin = 1e3
set fmax = 2e9

* DCIA amplifier, window open
alter @isp[acmag] = 1
alter @isn[acmag] = 1
ac dec 20 $fmin $fmax
let forward = -(v(xcore.xdcia_op) - v(xcore.xdcia_on))/(v(xcore.xdcia_gp) - v(xcore.xdcia_gn))
set fplot = $curplot
alter @isp[acmag] = 0
alter @isn[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 $fmin $fmax
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tloop = {$fplot}.forward*(v(xcore.xdcia_gp) - v(xcore.xdcia_gn))/(v(xcore.xdcia_op) - v(xcore.xdcia_on))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 0
meas ac hold_fc when tdb=0
meas ac hold_phase find tph at=hold_fc
let pm = 180 + hold_phase
let pm = pm - 360*floor(pm/360 + 0.5)
set hold_pm = "$&pm"

* DCIA amplifier, window closed
alter @vwin[dc] = $&vdd
alter @vwinb[dc] = 0
alter @isp[acmag] = 1
alter @isn[acmag] = 1
ac dec 20 $fmin $fmax
let forward = -(v(xcore.xdcia_op) - v(xcore.xdcia_on))/(v(xcore.xdcia_gp) - v(xcore.xdcia_gn))
set fplot = $curplot
alter @isp[acmag] = 0
alter @isn[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 $fmin $fmax
alter @iop[acmag] = 0
alter @ion[acmag] = 0
let tloop = {$fplot}.forward*(v(xcore.xdcia_gp) - v(xcore.xdcia_gn))/(v(xcore.xdcia_op) - v(xcore.xdcia_on))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 0
meas ac window_fc when tdb=0
meas ac window_phase find tph at=window_fc
let pm = 180 + window_phase
let pm = pm - 360*floor(pm/360 + 0.5)
set window_pm = "$&pm"

* DCIA common mode
alter @icop[acmag] = 1
alter @icon[acmag] = 1
ac dec 20 $fmin $fmax
let back = v(xcore.xdcia_cmy)/(v(xcore.xdcia_op) + v(xcore.xdcia_on))*2
set bplot = $curplot
alter @icop[acmag] = 0
alter @icon[acmag] = 0
alter @icmy[acmag] = 1
ac dec 20 $fmin $fmax
alter @icmy[acmag] = 0
let tloop = -{$bplot}.back*(v(xcore.xdcia_op) + v(xcore.xdcia_on))/2/v(xcore.xdcia_cmy)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 0
meas ac dcia_cm_fc when tdb=0
meas ac dcia_cm_phase find tph at=dcia_cm_fc
let pm = 180 + dcia_cm_phase
let pm = pm - 360*floor(pm/360 + 0.5)
set dcia_cm_pm = "$&pm"

* Gm1 common mode
alter @ig1p[acmag] = 1
alter @ig1n[acmag] = 1
ac dec 20 $fmin $fmax
let back = v(xcore.xcmp_xgm1_cmfb)/(v(xcore.xcmp_g1p) + v(xcore.xcmp_g1n))*2
set bplot = $curplot
alter @ig1p[acmag] = 0
alter @ig1n[acmag] = 0
alter @ig1c[acmag] = 1
ac dec 20 $fmin $fmax
alter @ig1c[acmag] = 0
let tloop = -{$bplot}.back*(v(xcore.xcmp_g1p) + v(xcore.xcmp_g1n))/2/v(xcore.xcmp_xgm1_cmfb)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 0
meas ac gm1_cm_fc when tdb=0
meas ac gm1_cm_phase find tph at=gm1_cm_fc
let pm = 180 + gm1_cm_phase
let pm = pm - 360*floor(pm/360 + 0.5)
set gm1_cm_pm = "$&pm"

* Gm2 common mode
alter @ig2p[acmag] = 1
alter @ig2n[acmag] = 1
ac dec 20 $fmin $fmax
let back = v(xcore.xcmp_xgm2_pb)/(v(xcore.prep) + v(xcore.pren))*2
set bplot = $curplot
alter @ig2p[acmag] = 0
alter @ig2n[acmag] = 0
alter @ig2c[acmag] = 1
ac dec 20 $fmin $fmax
alter @ig2c[acmag] = 0
let tloop = -{$bplot}.back*(v(xcore.prep) + v(xcore.pren))/2/v(xcore.xcmp_xgm2_pb)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 0
meas ac gm2_cm_fc when tdb=0
meas ac gm2_cm_phase find tph at=gm2_cm_fc
let pm = 180 + gm2_cm_phase
let pm = pm - 360*floor(pm/360 + 0.5)
set gm2_cm_pm = "$&pm"

* report
let margins = vector(5)
let margins[0] = $hold_pm
let margins[1] = $window_pm
let margins[2] = $dcia_cm_pm
let margins[3] = $gm1_cm_pm
let margins[4] = $gm2_cm_pm
let pm_min_deg = vecmin(margins)
echo "dcia_hold_pm = $hold_pm"
echo "dcia_window_pm = $window_pm"
echo "dcia_cmfb_pm = $dcia_cm_pm"
echo "gm1_cmfb_pm = $gm1_cm_pm"
echo "gm2_cmfb_pm = $gm2_cm_pm"
print pm_min_deg
rusage
.endc
.end
