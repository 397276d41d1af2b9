Comparator recovery from a full-scale input

* The DCIA settles from reset over conversions 1 to 8 with no input. In conversions 9 (chop high) and 10
* (chop low) the input alternates between full scale of one sign, decided at f(k-1), and 1 mV of the
* other sign from 100 ns before the latch edge f(k), for k = 3, 5, 7, 9 and 11.

.include spice/comparator.spice
.include spice/cmp_core.spice

* supply through 0.5 ohm and 2 nH
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd_l 0.5
lsupply vdd_l vdd 2n

.include bench/cmp_fixture.spice
vdcia_rst dcia_rst_n 0 pwl(0 0 100n 0 101n {vdd})

* input staircase
vinp inp_src 0 pwl(0.000n 0.600000 16466.700n 0.600000 16467.699n 0.000000 16670.034n 0.000000 16671.033n 0.600500
+ 16800.034n 0.600500 16801.033n 1.200000 17003.368n 1.200000 17004.368n 0.599500 17133.368n 0.599500
+ 17134.368n 0.000000 17336.701n 0.000000 17337.701n 0.600500 17466.701n 0.600500 17467.701n 1.200000
+ 17670.035n 1.200000 17671.035n 0.599500 17800.035n 0.599500 17801.035n 0.000000 18003.370n 0.000000
+ 18004.370n 0.600500 18133.370n 0.600500 18134.370n 0.600000 18466.703n 0.600000 18467.703n 0.000000
+ 18670.037n 0.000000 18671.037n 0.600500 18800.037n 0.600500 18801.037n 1.200000 19003.372n 1.200000
+ 19004.371n 0.599500 19133.372n 0.599500 19134.372n 0.000000 19336.706n 0.000000 19337.705n 0.600500
+ 19466.706n 0.600500 19467.706n 1.200000 19670.040n 1.200000 19671.039n 0.599500 19800.040n 0.599500
+ 19801.039n 0.000000 20003.374n 0.000000 20004.373n 0.600500 20133.374n 0.600500 20134.373n 0.600000)
vinn inn_src 0 pwl(0.000n 0.600000 16466.700n 0.600000 16467.699n 1.200000 16670.034n 1.200000 16671.033n 0.599500
+ 16800.034n 0.599500 16801.033n 0.000000 17003.368n 0.000000 17004.368n 0.600500 17133.368n 0.600500
+ 17134.368n 1.200000 17336.701n 1.200000 17337.701n 0.599500 17466.701n 0.599500 17467.701n 0.000000
+ 17670.035n 0.000000 17671.035n 0.600500 17800.035n 0.600500 17801.035n 1.200000 18003.370n 1.200000
+ 18004.370n 0.599500 18133.370n 0.599500 18134.370n 0.600000 18466.703n 0.600000 18467.703n 1.200000
+ 18670.037n 1.200000 18671.037n 0.599500 18800.037n 0.599500 18801.037n 0.000000 19003.372n 0.000000
+ 19004.371n 0.600500 19133.372n 0.600500 19134.372n 1.200000 19336.706n 1.200000 19337.705n 0.599500
+ 19466.706n 0.599500 19467.706n 0.000000 19670.040n 0.000000 19671.039n 0.600500 19800.040n 0.600500
+ 19801.039n 1.200000 20003.374n 1.200000 20004.373n 0.599500 20133.374n 0.599500 20134.373n 0.600000)

.option klu
.control
save dec vdd_ext
tran 1n 20165n

* decisions 30 ns after each latch edge
meas tran dec0 find v(dec) at=16800.034n
meas tran dec1 find v(dec) at=17133.368n
meas tran dec2 find v(dec) at=17466.701n
meas tran dec3 find v(dec) at=17800.035n
meas tran dec4 find v(dec) at=18133.370n
meas tran dec5 find v(dec) at=18800.037n
meas tran dec6 find v(dec) at=19133.372n
meas tran dec7 find v(dec) at=19466.706n
meas tran dec8 find v(dec) at=19800.040n
meas tran dec9 find v(dec) at=20133.374n

* count the wrong ones (expected 1 0 1 0 1 in each conversion)
meas tran supply_v find v(vdd_ext) at=10n
let vdd = supply_v
let wrong = 0
let wrong = wrong + (dec0 lt vdd / 2)
let wrong = wrong + (dec1 gt vdd / 2)
let wrong = wrong + (dec2 lt vdd / 2)
let wrong = wrong + (dec3 gt vdd / 2)
let wrong = wrong + (dec4 lt vdd / 2)
let wrong = wrong + (dec5 lt vdd / 2)
let wrong = wrong + (dec6 gt vdd / 2)
let wrong = wrong + (dec7 lt vdd / 2)
let wrong = wrong + (dec8 gt vdd / 2)
let wrong = wrong + (dec9 lt vdd / 2)
echo "wrong_decisions = $&wrong"
rusage totaltime
.endc
.end
