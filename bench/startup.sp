Bias start-up on 1 us and 100 us supply ramps

* Two copies of the bias run side by side, one for each ramp. Settling is measured
* from the end of each ramp, to the last time any output leaves 5% of its final value.
.param tfast=1u tslow=100u

* fast ramp
Vfast fsrc 0 pwl(0 0 {tfast} {vdd})
Rfast fsrc f1 0.5
Lfast f1 vddf 2n
Xbf f1a f2a f3a vddf 0 bias
Vf1 f1a f1b 0
Vf2 f2a f2b 0
Vf3 f3a f3b 0
Xmf1 f1b f1b vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Xmf2 f2b f2b vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Xmf3 f3b f3b vddf vddf sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* slow ramp
Vslow ssrc 0 pwl(0 0 {tslow} {vdd})
Rslow ssrc s1 0.5
Lslow s1 vdds 2n
Xbs s1a s2a s3a vdds 0 bias
Vs1 s1a s1b 0
Vs2 s2a s2b 0
Vs3 s3a s3b 0
Xms1 s1b s1b vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Xms2 s2b s2b vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Xms3 s3b s3b vdds vdds sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

.options klu
.save i(vf1) i(vf2) i(vf3) i(vs1) i(vs2) i(vs3)

.control
tran 20n 160u uic

* last time each output is outside 5% of its final value
let final = i(vf1)[length(time) - 1]
let last_vf1 = vecmax((abs(i(vf1)/final - 1) gt 0.05)*time)
let final = i(vf2)[length(time) - 1]
let last_vf2 = vecmax((abs(i(vf2)/final - 1) gt 0.05)*time)
let final = i(vf3)[length(time) - 1]
let last_vf3 = vecmax((abs(i(vf3)/final - 1) gt 0.05)*time)
let final = i(vs1)[length(time) - 1]
let last_vs1 = vecmax((abs(i(vs1)/final - 1) gt 0.05)*time)
let final = i(vs2)[length(time) - 1]
let last_vs2 = vecmax((abs(i(vs2)/final - 1) gt 0.05)*time)
let final = i(vs3)[length(time) - 1]
let last_vs3 = vecmax((abs(i(vs3)/final - 1) gt 0.05)*time)

* settling after the end of each ramp
let settle = vector(3)
let settle[0] = 0
let fast = vector(3)
let fast[0] = last_vf1
let fast[1] = last_vf2
let fast[2] = last_vf3
let slow = vector(3)
let slow[0] = last_vs1
let slow[1] = last_vs2
let slow[2] = last_vs3
let settle[1] = (vecmax(fast) - 1u)*1e6
let settle[2] = (vecmax(slow) - 100u)*1e6
let settle_us = vecmax(settle)

* A bias that stalls holds about 70 nA, which is also a settled value. Any output that ends
* below 2 uA has not started, so its settling time is the whole run.
let ends = vector(6)
let ends[0] = -i(vf1)[length(time) - 1]
let ends[1] = -i(vf2)[length(time) - 1]
let ends[2] = -i(vf3)[length(time) - 1]
let ends[3] = -i(vs1)[length(time) - 1]
let ends[4] = -i(vs2)[length(time) - 1]
let ends[5] = -i(vs3)[length(time) - 1]
if vecmin(ends) lt 2u
  let settle_us = 160
end
print settle_us

* final currents, slow ramp
let ibg1_ua = -i(vs1)[length(time) - 1]*1e6
let ibg2_ua = -i(vs2)[length(time) - 1]*1e6
let ibd_ua = -i(vs3)[length(time) - 1]*1e6
print ibg1_ua ibg2_ua ibd_ua
rusage
.endc
.end
