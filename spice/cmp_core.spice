* Comparator with its offset loop

.subckt cmp_core inp inn vcm zero zerob chop chopb prst prstb latclk win winb rstb dec valid ibg1 ibg2 ibd vdd vss

* preamplifier, latch and nulling pair
xcmp inp inn vcm zero zerob chop chopb prst prstb latclk auxp auxn prep pren dec valid ibg1 ibg2 vdd vss comparator

* chopped integrator
xdcia prep pren auxp auxn win winb chop chopb rstb ibd vcm vdd vss dcia

.ends cmp_core
