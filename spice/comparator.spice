* Comparator: chopped two-stage preamplifier and StrongARM

.subckt comparator inp inn vcm zero zerob chop chopb prst prstb latclk auxp auxn prep pren dec valid
+ ibg1 ibg2 vdd vss

* input chopper
xchin inp inn gip gin chop chopb vdd vss chopper

* first stage with its two output choppers
xgm1 gip gin vcm zero zerob prst prstb auxp auxn cmref g1p g1n fap fan fbp fbn tap tan tbp tbn
+ ibg1 vdd vss gm1
xchfold fap fan fbp fbn chop chopb vdd vss chopper
xchtop tap tan tbp tbn chop chopb vdd vss chopper

* second stage and latch
xgm2 g1p g1n prst prstb prep pren cmref ibg2 vdd vss gm2
xlatch prep pren latclk dec valid vdd vss strongarm

* estimated wire loads
cw1 gip vss 4f
cw2 gin vss 4f
cw3 fap vss 3f
cw4 fan vss 3f
cw5 fbp vss 3f
cw6 fbn vss 3f
cw7 tap vss 3f
cw8 tan vss 3f
cw9 tbp vss 3f
cw10 tbn vss 3f
cw11 g1p vss 5f
cw12 g1n vss 5f
cw13 prep vss 8f
cw14 pren vss 8f
cw15 cmref vss 5f

.ends comparator
