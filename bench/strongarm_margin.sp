StrongARM dec to valid margin at a bit register through the synthesised fan-out

* supply
vsup vdd0 0 {vdd}
rsup vdd0 vdd1 0.5
lsup vdd1 vdd 2n
vhalf half 0 {vdd/2}

* register setup from the library tables, slow corner below 1.7 V
.param tsetup={vdd < 1.7 ? 0.4 : vdd > 1.9 ? 0.1 : 0.2}
vsetup setup 0 {tsetup}

* Alternating +-1 mV through 10 kohm, near the Gm2 output impedance. A mismatch sample gets
* +-15 mV instead, so that the latch's own offset cannot hold dec at one level.
.param vstep={MC_MM_SWITCH > 0.5 ? 15m : 1m}
vip ip0 0 pwl(0 {0.9-vstep} 21n {0.9-vstep} 22n {0.9+vstep} 41n {0.9+vstep} 42n {0.9-vstep}
+ 61n {0.9-vstep} 62n {0.9+vstep} 81n {0.9+vstep} 82n {0.9-vstep})
vin in0 0 0.9
rip ip0 inp 10k
rin in0 inn 10k
cip inp 0 100f
cin inn 0 100f

* latch clock, 1 ns edges from 50 ohm
vclk clk0 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk clk0 clk 50

* latch
xlatch inp inn clk dec valid vdd 0 strongarm

* Route estimate: about 200 um of met1 and met2 from the core to the 19 sinks of each net.
.param dec_route=30f valid_route=30f
cwire_dec dec 0 {dec_route}
cwire_valid valid 0 {valid_route}

* timed path: dec through a selected mux2_1 into the D pin of a bit register
xmux_timed dec dec vdd 0 0 vdd vdd d sky130_fd_sc_hd__mux2_1
xbit valid d vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cq q 0 5f

* rest of the dec fan-out, as in the synthesised sar_ctrl: 10 mux2_1 (6 on A1, 4 on A0),
* 3 mux2i_1, 3 a31oi_1, a21oi_1, o21ai_0, o31ai_1, each output on a small load
xmux_a1_1 0 dec vdd 0 0 vdd vdd m1 sky130_fd_sc_hd__mux2_1
xmux_a1_2 0 dec vdd 0 0 vdd vdd m2 sky130_fd_sc_hd__mux2_1
xmux_a1_3 0 dec 0 0 0 vdd vdd m3 sky130_fd_sc_hd__mux2_1
xmux_a1_4 0 dec 0 0 0 vdd vdd m4 sky130_fd_sc_hd__mux2_1
xmux_a1_5 0 dec 0 0 0 vdd vdd m5 sky130_fd_sc_hd__mux2_1
xmux_a0_1 dec 0 0 0 0 vdd vdd m6 sky130_fd_sc_hd__mux2_1
xmux_a0_2 dec 0 0 0 0 vdd vdd m7 sky130_fd_sc_hd__mux2_1
xmux_a0_3 dec 0 vdd 0 0 vdd vdd m8 sky130_fd_sc_hd__mux2_1
xmux_a0_4 dec 0 vdd 0 0 vdd vdd m9 sky130_fd_sc_hd__mux2_1
xmuxi_1 0 dec vdd 0 0 vdd vdd n1 sky130_fd_sc_hd__mux2i_1
xmuxi_2 0 dec vdd 0 0 vdd vdd n2 sky130_fd_sc_hd__mux2i_1
xmuxi_3 0 dec 0 0 0 vdd vdd n3 sky130_fd_sc_hd__mux2i_1
xa31_1 dec vdd vdd 0 0 0 vdd vdd y1 sky130_fd_sc_hd__a31oi_1
xa31_2 dec vdd vdd 0 0 0 vdd vdd y2 sky130_fd_sc_hd__a31oi_1
xa31_3 dec vdd vdd 0 0 0 vdd vdd y3 sky130_fd_sc_hd__a31oi_1
xa21 dec vdd 0 0 0 vdd vdd y4 sky130_fd_sc_hd__a21oi_1
xo21 dec 0 vdd 0 0 vdd vdd y5 sky130_fd_sc_hd__o21ai_0
xo31 dec 0 0 vdd 0 0 vdd vdd y6 sky130_fd_sc_hd__o31ai_1
cm1 m1 0 2f
cm2 m2 0 2f
cm3 m3 0 2f
cm4 m4 0 2f
cm5 m5 0 2f
cm6 m6 0 2f
cm7 m7 0 2f
cm8 m8 0 2f
cm9 m9 0 2f
cn1 n1 0 2f
cn2 n2 0 2f
cn3 n3 0 2f
cy1 y1 0 2f
cy2 y2 0 2f
cy3 y3 0 2f
cy4 y4 0 2f
cy5 y5 0 2f
cy6 y6 0 2f

* rest of the valid fan-out: 18 more dfrtp_1 clocks and the a211o_1 of prst
xclk_1 valid 0 vdd 0 0 vdd vdd r1 sky130_fd_sc_hd__dfrtp_1
xclk_2 valid 0 vdd 0 0 vdd vdd r2 sky130_fd_sc_hd__dfrtp_1
xclk_3 valid 0 vdd 0 0 vdd vdd r3 sky130_fd_sc_hd__dfrtp_1
xclk_4 valid 0 vdd 0 0 vdd vdd r4 sky130_fd_sc_hd__dfrtp_1
xclk_5 valid 0 vdd 0 0 vdd vdd r5 sky130_fd_sc_hd__dfrtp_1
xclk_6 valid 0 vdd 0 0 vdd vdd r6 sky130_fd_sc_hd__dfrtp_1
xclk_7 valid 0 vdd 0 0 vdd vdd r7 sky130_fd_sc_hd__dfrtp_1
xclk_8 valid 0 vdd 0 0 vdd vdd r8 sky130_fd_sc_hd__dfrtp_1
xclk_9 valid 0 vdd 0 0 vdd vdd r9 sky130_fd_sc_hd__dfrtp_1
xclk_10 valid 0 vdd 0 0 vdd vdd r10 sky130_fd_sc_hd__dfrtp_1
xclk_11 valid 0 vdd 0 0 vdd vdd r11 sky130_fd_sc_hd__dfrtp_1
xclk_12 valid 0 vdd 0 0 vdd vdd r12 sky130_fd_sc_hd__dfrtp_1
xclk_13 valid 0 vdd 0 0 vdd vdd r13 sky130_fd_sc_hd__dfrtp_1
xclk_14 valid 0 vdd 0 0 vdd vdd r14 sky130_fd_sc_hd__dfrtp_1
xclk_15 valid 0 vdd 0 0 vdd vdd r15 sky130_fd_sc_hd__dfrtp_1
xclk_16 valid 0 vdd 0 0 vdd vdd r16 sky130_fd_sc_hd__dfrtp_1
xclk_17 valid 0 vdd 0 0 vdd vdd r17 sky130_fd_sc_hd__dfrtp_1
xclk_18 valid 0 vdd 0 0 vdd vdd r18 sky130_fd_sc_hd__dfrtp_1
xprst 0 0 0 valid 0 0 vdd vdd p1 sky130_fd_sc_hd__a211o_1
cp1 p1 0 5f

.option reltol=1e-4

.control
run
let tsetup = v(setup)[0]
let half = v(half)[0]
let hi = 1.8*half
let lo = 0.2*half
let margin = 100
let lead = 100
let dec_slew = 0
let valid_slew = 0
let latch_delay = 100
let reset_delay = 100
let wrong = 0
let mid_hi = 1.6*half
let mid_lo = 0.4*half
let k = 1
while k <= 4
  let tedge = 10.5n + 20n*k
  let expect = k - 2*floor(k/2)
  let tdec = 0
  let tval = 0
  let tport = 0
  let tslew_start = 0
  let tslew_end = 0
  let tval_start = 0
  let tval_end = 0
  if expect > 0.5
    meas tran tdec when v(d)=$&hi rise=1 td=$&tedge
    meas tran tport when v(dec)=$&half rise=1 td=$&tedge
    meas tran tslew_start when v(dec)=$&mid_lo rise=1 td=$&tedge
    meas tran tslew_end when v(dec)=$&mid_hi rise=1 td=$&tedge
  else
    meas tran tdec when v(d)=$&lo fall=1 td=$&tedge
    meas tran tport when v(dec)=$&half fall=1 td=$&tedge
    meas tran tslew_start when v(dec)=$&mid_hi fall=1 td=$&tedge
    meas tran tslew_end when v(dec)=$&mid_lo fall=1 td=$&tedge
  end
  meas tran tval when v(valid)=$&half rise=1 td=$&tedge
  meas tran tval_start when v(valid)=$&mid_lo rise=1 td=$&tedge
  meas tran tval_end when v(valid)=$&mid_hi rise=1 td=$&tedge
  let tval_fall = 0
  meas tran tval_fall when v(valid)=$&half fall=1 td=$&tedge
  if tport = 0 | tslew_start = 0 | tslew_end = 0 | tval_start = 0 | tval_end = 0 | tval_fall = 0
    echo "decision $&k: an edge at the latch outputs was not found"
    quit 1
  end
  if tdec = 0
    echo "decision $&k: D pin never settled"
    quit 1
  end
  if tval = 0
    echo "decision $&k: no valid edge"
    quit 1
  end
  let tcap = tval + 2n
  meas tran qcap find v(q) at=$&tcap
  let slack = (tval - tdec)/1n - tsetup
  echo "decision $&k expect $&expect q $&qcap slack_ns $&slack"
  if slack < margin
    let margin = slack
  end

  * lead of dec before valid at the latch outputs, 50% to 50%, and 20-80% edges
  let port_lead = (tval - tport)/1n
  echo "decision $&k lead_ns $&port_lead"
  if port_lead < lead
    let lead = port_lead
  end
  if (tslew_end - tslew_start)/1n > dec_slew
    let dec_slew = (tslew_end - tslew_start)/1n
  end
  if (tval_end - tval_start)/1n > valid_slew
    let valid_slew = (tval_end - tval_start)/1n
  end

  * valid's edges after the latch clock's, 50% to 50%; the clock falls 10 ns after it rises
  if (tval - tedge)/1n < latch_delay
    let latch_delay = (tval - tedge)/1n
  end
  if (tval_fall - tedge - 10n)/1n < reset_delay
    let reset_delay = (tval_fall - tedge - 10n)/1n
  end
  if abs(qcap/(2*half) - expect) > 0.5
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "margin_ns = $&margin"
echo "lead_ns = $&lead"
echo "dec_slew_ns = $&dec_slew"
echo "valid_slew_ns = $&valid_slew"
echo "latch_delay_ns = $&latch_delay"
echo "reset_delay_ns = $&reset_delay"
echo "wrong_captures = $&wrong"
.endc

.tran 20p 110n
.end
