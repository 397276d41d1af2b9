StrongARM dec to valid margin into a bit register

* supply
vsup vdd0 0 {vdd}
rsup vdd0 vdd1 0.5
lsup vdd1 vdd 2n
vhalf half 0 {vdd/2}

* register setup from the library tables, slow corner below 1.7 V
.param tsetup={vdd < 1.7 ? 0.4 : vdd > 1.9 ? 0.1 : 0.2}
vsetup setup 0 {tsetup}

* alternating +-1 mV through 10 kohm, near the Gm2 output impedance
vip ip0 0 pwl(0 0.899 21n 0.899 22n 0.901 41n 0.901 42n 0.899 61n 0.899 62n 0.901 81n 0.901
+ 82n 0.899 101n 0.899 102n 0.901 121n 0.901 122n 0.899 141n 0.899 142n 0.901 161n 0.901 162n 0.899)
vin in0 0 0.9
rip ip0 inp 10k
rin in0 inn 10k
cip inp 0 100f
cin inn 0 100f

* latch clock, 1 ns edges from 50 ohm
vclk clk0 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk clk0 clk 50

* latch and one bit register clocked by valid
xlatch inp inn clk dec valid vdd 0 strongarm
xbit valid dec vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cq q 0 5f

.option reltol=1e-4

.control
run
let tsetup = v(setup)[0]
let half = v(half)[0]
let hi = 1.8*half
let lo = 0.2*half
let margin = 100
let wrong = 0
let k = 1
while k <= 8
  let tedge = 10.5n + 20n*k
  let expect = k - 2*floor(k/2)
  if expect > 0.5
    meas tran tdec when v(dec)=$&hi rise=1 td=$&tedge
  else
    meas tran tdec when v(dec)=$&lo fall=1 td=$&tedge
  end
  meas tran tval when v(valid)=$&half rise=1 td=$&tedge
  let tcap = tval + 2n
  meas tran qcap find v(q) at=$&tcap
  let slack = (tval - tdec)/1n - tsetup
  echo "decision $&k expect $&expect q $&qcap slack_ns $&slack"
  if slack < margin
    let margin = slack
  end
  if abs(qcap/(2*half) - expect) > 0.5
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "margin_ns = $&margin"
echo "wrong_captures = $&wrong"
.endc

.tran 20p 190n
.end
