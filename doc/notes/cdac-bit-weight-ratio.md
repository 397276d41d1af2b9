# MSB step smaller than 256 LSB steps

A scratch run of the CDAC with the sampler, the input chopper and vcm_gen stepped bit 8 (dec = 1) and then bit 0 (dec = 0) after sampling 0.3 V differential. At tt the MSB moved the top plates by -586.2 mV against an ideal -600 mV, and bit 0 by 2.324 mV against 2.344 mV, a ratio of 252 instead of 256. The cause is the voltage-dependent hold capacitance of the sampler, mostly the PMOS dummy, which turns off as the p top plate falls from 0.75 V through 0.45 V during the MSB step. It is not a converter error by itself, because every comparator threshold is met with both top plates near vcm, so only the charge difference between the sampled input and vcm counts. Integrating the hold capacitance over the differential input range of +-1.08 V gives a gain term of 1.4% (tt) to 2.0% (ff) and a residual nonlinearity of 0.12 LSB at most. No change was made. Note that a bench that measures bit weights one step at a time will see this ratio and should not be read as DAC mismatch.
