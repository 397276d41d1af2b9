* Comparator fixture with the conversion logic in Icarus, its controls delayed as the kit's cells delay them

* The deck drives vdd (through its own supply source), inp_src, inn_src and dcia_rst_n, and sets one .param
* for each control edge: d_<control>_r and d_<control>_f, the delay that each rising and falling control edge
* gets between the logic and its output bridge. recovery.py takes them from a run of cmp_cells_fixture.spice,
* where the synthesised netlist on the kit's cells drives the same comparator. Clock rising edges fall at
* tclk_start + n*tclk at the clk pin, as in that fixture.
.param tclk=166.667n tclk_start=20n
.param duty=0.5

* supply decoupling, as in the converter
xdecap vdd 0 decap

* reference and common mode
vref_src vref_ext 0 {vref}
rref vref_ext vref_l 10
lref vref_l vref 2n
xvcm vref vcm 0 vcm_gen

* Top plates driven through 150 ohm into their 7.7 pF: a 1.1 ns tail, as fast as the sampler and the CDAC
* move them at ss_1v62_m20c
rinp inp_src inp 150
rinn inn_src inn 150
xtop_p inp vcm sky130_fd_pr__cap_mim_m3_1 W=62 L=62 MF=1
xtop_n inn vcm sky130_fd_pr__cap_mim_m3_1 W=62 L=62 MF=1

* comparator, offset loop and bias
xcore inp inn vcm zero zerob chop chopb prst prstb latclk win winb dcia_rst_n dec valid ibg1 ibg2 ibd vdd 0 cmp_core
xbias ibg1 ibg2 ibd vdd 0 bias

* clock from 50 ohm with 0.5 ns edges, through the converter's clock buffer
vclk clk_src 0 pulse(0 {vdd} {tclk_start} 0.5n 0.5n {tclk*duty-0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
xclkbuf clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_4

* the synthesised RTL, run by Icarus inside ngspice, on the buffered clock
abridge_in [clk_core rst_src dec valid] [clk_d rst_d dec_d valid_d] logic_in
* The bridges and the logic add a picosecond each, so that the delays below are where the edges fall
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
alogic [clk_d rst_d dec_d valid_d] [smp_d smpb_d zero_d zerob_d chop_d chopb_d prst_d prstb_d win_d winb_d latclk_d
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 data_valid chop_state] sar_ctrl
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=1p

* each control edge delayed by what the cells add to it
adly_zero zero_d zero_t dly_zero
adly_zerob zerob_d zerob_t dly_zerob
adly_chop chop_d chop_t dly_chop
adly_chopb chopb_d chopb_t dly_chopb
adly_prst prst_d prst_t dly_prst
adly_prstb prstb_d prstb_t dly_prstb
adly_win win_d win_t dly_win
adly_winb winb_d winb_t dly_winb
adly_latclk latclk_d latclk_t dly_latclk
.model dly_zero d_buffer(rise_delay={d_zero_r} fall_delay={d_zero_f} inertial_delay=false)
.model dly_zerob d_buffer(rise_delay={d_zerob_r} fall_delay={d_zerob_f} inertial_delay=false)
.model dly_chop d_buffer(rise_delay={d_chop_r} fall_delay={d_chop_f} inertial_delay=false)
.model dly_chopb d_buffer(rise_delay={d_chopb_r} fall_delay={d_chopb_f} inertial_delay=false)
.model dly_prst d_buffer(rise_delay={d_prst_r} fall_delay={d_prst_f} inertial_delay=false)
.model dly_prstb d_buffer(rise_delay={d_prstb_r} fall_delay={d_prstb_f} inertial_delay=false)
.model dly_win d_buffer(rise_delay={d_win_r} fall_delay={d_win_f} inertial_delay=false)
.model dly_winb d_buffer(rise_delay={d_winb_r} fall_delay={d_winb_f} inertial_delay=false)
.model dly_latclk d_buffer(rise_delay={d_latclk_r} fall_delay={d_latclk_f} inertial_delay=false)

* Each control leaves the logic through about 1 kohm, as a small standard cell does.
abridge_out [zero_t zerob_t chop_t chopb_t prst_t prstb_t win_t winb_t latclk_t]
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

* wire loads of the control and clock nets, as in the converter
cwire_clk clk_core 0 15f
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
