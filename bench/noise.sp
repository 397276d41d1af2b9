Comparator preamplifier input-referred noise

* supply and reference
vsup vdd0 0 {vdd}
rsup vdd0 vdd1 0.5
lsup vdd1 vdd 2n
vref vref0 0 {vref}
rref vref0 vref1 10
lref vref1 vref 2n
xvcm vref vcm 0 vcm_gen

* top plates at 0.6 V through 100 ohm
vip ip0 0 dc 0.6 ac 1
vin in0 0 dc 0.6
rip ip0 inp 100
rin in0 inn 100
ctp inp 0 7p
ctn inn 0 7p

* Controls through 1 kohm. The DC values hold the amplifying phase for .noise (reset open,
* window open, inputs connected); the PWL runs one null window for the loop factor.
.param tnull=150n twin=83.33n
vzero zero0 0 dc 0 pwl(0 {vdd} 1u {vdd})
vzerob zerob0 0 dc {vdd} pwl(0 0 1u 0)
vprst prst0 0 dc 0 pwl(0 {vdd} {tnull} {vdd} {tnull+0.2n} 0 {tnull+twin} 0 {tnull+twin+0.2n} {vdd})
vprstb prstb0 0 dc {vdd} pwl(0 0 {tnull} 0 {tnull+0.2n} {vdd} {tnull+twin} {vdd} {tnull+twin+0.2n} 0)
vwin win0 0 dc 0 pwl(0 0 {tnull} 0 {tnull+0.2n} {vdd} {tnull+twin} {vdd} {tnull+twin+0.2n} 0)
vwinb winb0 0 dc {vdd} pwl(0 {vdd} {tnull} {vdd} {tnull+0.2n} 0 {tnull+twin} 0 {tnull+twin+0.2n} {vdd})
vchop chop0 0 0
vchopb chopb0 0 {vdd}
rzero zero0 zero 1k
rzerob zerob0 zerob 1k
rprst prst0 prst 1k
rprstb prstb0 prstb 1k
rwin win0 win 1k
rwinb winb0 winb 1k
rchop chop0 chop 1k
rchopb chopb0 chopb 1k
vlat latclk 0 0
vrst rstb 0 {vdd}

* comparator, offset loop and bias
xbias ibg1 ibg2 ibd vdd 0 bias
xcore inp inn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd 0 cmp_core

* Tie the summing nodes to prep through 1 Tohm so that the held DCIA has a DC solution.
* The aux gates then sit at the DCIA's held output, as between null windows.
rholdp xcore.xdcia_sp xcore.prep 1e12
rholdn xcore.xdcia_sn xcore.pren 1e12

* Start the held output 10 mV apart, once each way, for the loop factor runs
.param held0=10m
.ic v(xcore.auxp)={0.95+held0/2} v(xcore.auxn)={0.95-held0/2}

.control
* Measure the loop factor a over one null window: the share of the held aux difference that
* the window removes. The drawn core's own offset moves the settled point away from zero, so
* the window is run from either side of it and the two runs' difference is taken.
option reltol=1e-4
tran 0.2n 400n
let held = v(xcore.auxp) - v(xcore.auxn)
meas tran high_before find held at=140n
meas tran high_after find held at=390n
set high_before = "$&high_before"
set high_after = "$&high_after"
alterparam held0=-10m
reset
tran 0.2n 400n
let held = v(xcore.auxp) - v(xcore.auxn)
meas tran low_before find held at=140n
meas tran low_after find held at=390n
let loop_factor = 1 - ($high_after - low_after)/($high_before - low_before)
print loop_factor

* The choppers flip once a conversion, so Gm1's 1/f noise at f lands at fs/2 - f, inside the
* band. The offset loop removes it only below its corner a fs / (2 pi), which is the lower
* limit. The latch integrates the preamplifier output for about 75 ns, so the upper limit is
* 1/(2 x 75 ns) = 6.67 MHz. Devices are silent in transient, so this is an estimate from
* .noise.
let noise_low_hz = loop_factor*500e3/(2*pi)
print noise_low_hz
set noise_low = "$&noise_low_hz"
noise v(xcore.prep,xcore.pren) vip dec 40 $noise_low 6.67meg
let comparator_uv = inoise_total*1e6
echo "comparator_uv = $&comparator_uv"
rusage
.endc

.end
