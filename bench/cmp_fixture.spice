* Comparator fixture with the conversion logic

* The deck drives vdd (through its own supply source), inp_src, inn_src and dcia_rst_n.
* Clock rising edges fall at tclk_start + n*tclk; reset ends before the second one, which is r0 of
* conversion 1, so f(k) of conversion m lies at tclk_start + tclk*(12*m - 11 + k + duty).
.param tclk=166.667n tclk_start=20n
.param duty=0.5

* reference and common mode
vref_src vref_ext 0 {vref}
rref vref_ext vref_l 10
lref vref_l vref 2n
xvcm vref vcm 0 vcm_gen

* inputs through 100 ohm into the top-plate load
rinp inp_src inp 100
rinn inn_src inn 100
xtop_p inp vcm sky130_fd_pr__cap_mim_m3_1 W=62 L=62 MF=1
xtop_n inn vcm sky130_fd_pr__cap_mim_m3_1 W=62 L=62 MF=1

* comparator, offset loop and bias
xcore inp inn vcm zero zerob chop chopb prst prstb latclk win winb dcia_rst_n dec valid ibg1 ibg2 ibd vdd 0 cmp_core
xbias ibg1 ibg2 ibd vdd 0 bias

* clock from 50 ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk_start} 1n 1n {tclk*duty-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})

* logic: the synthesised RTL, run by Icarus inside ngspice
abridge_in [clk rst_src dec valid] [clk_d rst_d dec_d valid_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
alogic [clk_d rst_d dec_d valid_d] [smp_d smpb_d zero_d zerob_d chop_d chopb_d prst_d prstb_d win_d winb_d latclk_d
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 data_valid chop_state] sar_ctrl
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

* Each control leaves the logic through about 1 kohm, as a small standard cell does.
abridge_out [zero_d zerob_d chop_d chopb_d prst_d prstb_d win_d winb_d latclk_d]
+ [zero_o zerob_o chop_o chopb_o prst_o prstb_o win_o winb_o latclk_o] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
rzero zero_o zero 1k
rzerob zerob_o zerob 1k
rchop chop_o chop 1k
rchopb chopb_o chopb 1k
rprst prst_o prst 1k
rprstb prstb_o prstb 1k
rwin win_o win 1k
rwinb winb_o winb 1k
rlatclk latclk_o latclk 1k

* wire loads of the control nets
cwire_zero zero 0 8f
cwire_zerob zerob 0 8f
cwire_chop chop 0 10f
cwire_chopb chopb 0 10f
cwire_prst prst 0 8f
cwire_prstb prstb 0 8f
cwire_win win 0 6f
cwire_winb winb 0 6f
cwire_latclk latclk 0 6f
cwire_dec dec 0 4f
cwire_valid valid 0 6f

* The logic's event nodes would otherwise cut the truncation tolerance to 1 and double the run time.
.option xtrtol=7
