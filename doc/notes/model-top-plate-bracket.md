# Model top plate solved to the middle of its bracket

A trace of the first run of the real-number model (ideal parameters, a 2080-conversion tone, working tree on commit f5084f9) showed the p top plate at 2.52 V with every bottom plate at VCM, where it must equal the held 0.82 V, and an MSB step of 0.15 V instead of 0.30 V.

The CDAC solves each top plate by Newton steps kept inside a bracket. Once the step fell below one unit in the last place, the new estimate equalled the bracket's end, the bracket test took it as a step outside and replaced it with the bracket's middle.

The solver now tests for convergence before the bracket test, and starts from the small-signal estimate. After the fix, DC levels of the ideal model gave the ideal transfer's codes (for example 213 at -0.7 V, 1019 at +1.19 V, 0 and 1023 at the ends), and the tone gave 60.8 dB SNDR, inside the 60.8 to 61.1 dB that an ideal 10-bit quantiser spans over the tone's phase.
