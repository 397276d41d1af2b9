# StrongARM offset too close to its 5 mV limit

Eight tt_mm samples of the first StrongARM (input pair W = 8 um, L = 0.3 um; cross-coupled pairs W = 2 um, L = 0.15 um) gave offsets from -5.9 to +7.1 mV, a sigma of about 4.6 mV against the 5 mV limit. The minimum-length cross-coupled devices and the 2.4 um2 input devices each carried a large share. The input pair is now W = 12 um, L = 0.4 um (4.8 um2 each) and both cross-coupled pairs W = 3 um, L = 0.25 um. The decision time for 10 mV rose from 0.44 ns to 0.54 ns at tt, well inside 5 ns. Seen with the scratch ramp run over eight mismatch seeds at tt.
