Comparator preamplifier input-referred noise

* supply and reference
vsup vdd0 0 {vdd}
rsup vdd0 vdd1 0.5
lsup vdd1 vdd 2n
vref vref0 0 {vref}
rref vref0 vref1 10
lref vref1 vref 2n
cref vref 0 50p

* vcm and aux common mode from bench dividers of vref
rcm1 vref vcm 20k
rcm2 vcm 0 20k
ccm vcm 0 10p
raux1 vref auxcm 25k
raux2 auxcm 0 95k
caux auxcm 0 1p
rauxp auxcm auxp 100k
rauxn auxcm auxn 100k

* bias currents
ibg1 ibg1 0 5u
ibg2 ibg2 0 5u

* top plates at 0.6 V through 100 ohm
vip ip0 0 dc 0.6 ac 1
vin in0 0 dc 0.6
rip ip0 inp 100
rin in0 inn 100
ctp inp 0 7p
ctn inn 0 7p

* amplifying phase held static: chop 0, zero 0, reset open, latch precharged
vzero zero 0 0
vzerob zerob 0 {vdd}
vprst prst 0 0
vprstb prstb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}
vlat latclk 0 0

.include spice/comparator.spice
xcmp inp inn vcm zero zerob chop chopb prst prstb latclk auxp auxn prep pren dec valid ibg1 ibg2 vdd 0
+ comparator

* The latch integrates the preamplifier output for about 75 ns, a noise bandwidth of
* 1/(2 x 75 ns) = 6.67 MHz. Below the 250 kHz chopping rate the noise reads as offset,
* which the chopper and the offset loop remove. Devices are silent in transient, so this
* is an estimate from .noise.
.control
noise v(prep,pren) vip dec 40 250k 6.67meg
setplot noise2
let comparator_uv = inoise_total*1e6
echo "comparator_uv = $&comparator_uv"
.endc

.end
