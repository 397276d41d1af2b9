CDAC MSB settling

.include spice/cdac.spice
.option klu

* feed supply and reference through their package
vsup sup 0 {vdd}
rsup sup sup1 0.5
lsup sup1 vdd 2n
vrefsrc ref 0 {vref}
rref ref ref1 10
lref ref1 vref 2n
xvcm vref vcm 0 vcm_gen

* apply 0.3 V differential through 100 ohm
vinp inp0 0 0.75
vinn inn0 0 0.45
rinp inp0 inp 100
rinn inn0 inn 100

* open the sampler at 300 ns, switch the MSB for dec = 1 at 400 ns
vsmp smp0 0 pwl(0 0 10n 0 11n {vdd} 300n {vdd} 301n 0)
vsmpb smpb0 0 pwl(0 {vdd} 10n {vdd} 11n 0 300n 0 301n {vdd})
rsmp smp0 smp 50
rsmpb smpb0 smpb 50
vmsb msb0 0 pwl(0 0 400n 0 401n {vdd})
rmsb msb0 msb 50
xsampler inp inn topp topn smp smpb vdd 0 tg_sampler

* move the p-side MSB to ground and the n-side MSB to vref
xdac topp topn 0 0 0 0 0 0 0 0 0 msb 0 0 0 0 0 0 0 0 msb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdd 0 cdac

* load the top plates with the input chopper and an estimated Gm1 gate
vch ch 0 0
vchb chb 0 {vdd}
xchin topp topn cinp cinn ch chb vdd 0 chopper
cgm1p cinp 0 30f
cgm1n cinn 0 30f

.control
save v(topp) v(topn) v(vref) v(vcm)
tran 0.1n 600n
let diff = v(topp) - v(topn)
linearize diff
let final = diff[5980]
let held = diff[3990]

* find the last sample outside 0.1 LSB after the MSB edge
let outside = (abs(diff - final) gt 0.2344m) * (time gt 400n)
let settle_ns = (vecmax(time * outside) - 400n) * 1e9
let msb_step_mv = (final - held) * 1000
echo settle_ns = $&settle_ns
echo msb_step_mv = $&msb_step_mv
.endc
.end
