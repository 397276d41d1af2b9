* Himmel-SAR converter

.subckt himmel_sar inp inn vref clk rst_n dcia_rst_n data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ data_valid chop_state vdd vss

* supply decoupling
xdecap vdd vss decap

* clock buffer
xclkbuf clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_4

* conversion control
xlogic clk_core rst_n dec valid smp smpb zero zerob chop chopb prst prstb win winb latclk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid chop_state vdd vss sar_ctrl

* sampler and capacitor DAC
xsampler inp inn topp topn smp smpb vdd vss tg_sampler
xvcm vref vcm vss vcm_gen

* The n side moves opposite to the p side, so its up and down controls are swapped.
xcdac topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0 vref vcm vdd vss cdac

* comparator, offset loop and bias
xcore topp topn vcm zero zerob chop chopb prst prstb latclk win winb dcia_rst_n dec valid ibg1 ibg2 ibd vdd vss cmp_core
xbias ibg1 ibg2 ibd vdd vss bias

* wire loads of the control and clock nets
cwire_clk clk_core vss 15f
cwire_smp smp vss 12f
cwire_smpb smpb vss 12f
cwire_zero zero vss 8f
cwire_zerob zerob vss 8f
cwire_chop chop vss 10f
cwire_chopb chopb vss 10f
cwire_prst prst vss 8f
cwire_prstb prstb vss 8f
cwire_win win vss 6f
cwire_winb winb vss 6f
cwire_latclk latclk vss 6f
cwire_dec dec vss 4f
cwire_valid valid vss 6f

.ends himmel_sar
