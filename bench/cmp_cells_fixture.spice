* Comparator fixture with the conversion logic on the kit's cells, as the converter holds it

* The deck drives vdd (through its own supply source), inp_src, inn_src and dcia_rst_n, and includes the kit's
* cell library and the synthesised sar_ctrl netlist. Clock rising edges fall at tclk_start + n*tclk at the clk pin;
* reset ends before the second one, which is r0 of conversion 1. The latch fires where latclk rises, which the
* clock buffer and the logic's cells put a few ns after the falling edge at the pin.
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
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
xclkbuf clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_4

* the synthesised logic; the sampler and CDAC controls it drives carry only their wire loads here
xlogic clk_core rst_n dec valid smp smpb zero zerob chop chopb prst prstb win winb latclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 data_valid chop_state vdd 0 sar_ctrl

* wire loads of the control and clock nets, as in the converter
cwire_clk clk_core 0 15f
cwire_smp smp 0 12f
cwire_smpb smpb 0 12f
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
