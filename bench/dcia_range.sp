DCIA output range into the aux pair

* supply and reference
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.5
Lsup vs1 vdd 2n
Vref rsrc 0 {vref}
Rref rsrc vr1 10
Lref vr1 vref 2n
Xvcm vref vcm 0 vcm_gen

* comparator in its null window, its own outputs free
Vin vin 0 0.6
Rinp vin inp 100
Rinn vin inn 100
Vzero zero 0 {vdd}
Vzerob zerob 0 0
Vprst prst 0 0
Vprstb prstb 0 {vdd}
Vlat latclk 0 0
Vchop chop 0 0
Vchopb chopb 0 {vdd}

* Window closed and reset open. A resistor equal to Rint from each output back to its
* summing node (340 kohm) makes the DCIA an inverting amplifier of unity DC gain for the sweep.
Vwin win 0 {vdd}
Vwinb winb 0 0
Vrst rstb 0 {vdd}
Rfp auxp xdcia.sp 340k
Rfn auxn xdcia.sn 340k
Vcm cm 0 0.95
Vdiff dp cm 0
Edn dn cm dp cm -1
Rdp dp prep 100
Rdn dn pren 100

* blocks
.include spice/comparator.spice
Xbias ibg1 ibg2 ibd vdd 0 bias
Xcmp inp inn vcm zero zerob chop chopb prst prstb latclk auxp auxn cmpp cmpn dec valid ibg1 ibg2 vdd 0 comparator
Xdcia prep pren auxp auxn win winb chop chopb rstb ibd vdd 0 dcia

.control
save all @m.xcmp.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcmp.xgm1.xm27.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcmp.xgm1.xm28.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcmp.xgm1.xm29.msky130_fd_pr__nfet_01v8[vdsat]
* sweep the input until the output passes +-0.2 V
dc vdiff -0.16 0.16 0.004
let out_diff = v(auxp) - v(auxn)
let aux_diff_ua = (@m.xcmp.xgm1.xm27.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcmp.xgm1.xm28.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let headroom = v(xcmp.xgm1.auxs) - @m.xcmp.xgm1.xm29.msky130_fd_pr__nfet_01v8[vdsat]
meas dc at_pos when out_diff=0.2
meas dc at_neg when out_diff=-0.2
meas dc aux_pos_ua find aux_diff_ua at=at_pos
meas dc aux_neg_ua find aux_diff_ua at=at_neg
let out_max_v = out_diff[0]
let out_min_v = out_diff[length(out_diff) - 1]
let tail_headroom_mv = vecmin(headroom)*1000
let aux_cm_v = (v(auxp)[40] + v(auxn)[40])/2
let gm1 = @m.xcmp.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm1_us = gm1[40]*1e6
let correction_pos_mv = aux_pos_ua/gm1_us*1000
let correction_neg_mv = aux_neg_ua/gm1_us*1000

* reach from the aux current at the ends of the output range
let reach_pos_mv = aux_diff_ua[length(aux_diff_ua) - 1]/gm1_us*1000
let reach_neg_mv = aux_diff_ua[0]/gm1_us*1000
let reach_mv = abs(reach_pos_mv)
if abs(reach_neg_mv) lt reach_mv
  let reach_mv = abs(reach_neg_mv)
end
print aux_cm_v tail_headroom_mv out_max_v out_min_v gm1_us correction_pos_mv correction_neg_mv
print reach_pos_mv reach_neg_mv reach_mv
.endc
.end
