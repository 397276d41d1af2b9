* Comparator: chopped two-stage preamplifier and StrongARM

.subckt comparator inp inn vcm zero zerob chop chopb prst prstb latclk auxp auxn prep pren dec valid
+ ibg1 ibg2 vdd vss

* input chopper
xchin inp inn gip gin chop chopb vdd vss chopper

* first stage with its two output choppers
xgm1 gip gin vcm zero zerob prst prstb auxp auxn cmref latclk g1p g1n fap fan fbp fbn tap tan tbp tbn
+ ibg1 vdd vss gm1
xchfold fap fan fbp fbn chop chopb vdd vss chopper
xchtop tap tan tbp tbn chop chopb vdd vss chopper

* second stage and latch
xgm2 g1p g1n prst prstb prep pren cmref ibg2 vdd vss gm2
xlatch prep pren latclk dec valid vdd vss strongarm

.ends comparator
