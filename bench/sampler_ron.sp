Sampler on-resistance sweep

* hold the sampler in track, both sides on one input
vsup vdd 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smpb 0 0
xsampler in in topp topn smp smpb vdd 0 tg_sampler

* sweep the input against a test current
vin in 0 0
itestp 0 topp 10u
itestn 0 topn 10u

* measure one CDAC unit for Ct at this corner
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4
vunit unit 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cu = abs(imag(i(vunit))) / (2 * pi * 1meg)
let cu_ff = cu * 1e15
set cu_ff = "$&cu_ff"

dc vin 0 1.2 0.01
let ronp = (v(topp) - v(in)) / 10u
let ronn = (v(topn) - v(in)) / 10u
let ron_max = (vecmax(ronp) + vecmax(ronn) + abs(vecmax(ronp) - vecmax(ronn))) / 2
let ron_min = (vecmin(ronp) + vecmin(ronn) - abs(vecmin(ronp) - vecmin(ronn))) / 2

* Ct carries the 3% top-plate allowance on top of 512 units
let ct = 512 * $cu_ff * 1e-15 * 1.03
let tau_spread_ns = (ron_max - ron_min) * ct * 1e9

echo cu_ff = $cu_ff
echo ron_max_ohm = $&ron_max
echo ron_min_ohm = $&ron_min
echo tau_spread_ns = $&tau_spread_ns
.endc
.end
