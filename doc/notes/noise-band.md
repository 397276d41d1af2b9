# Noise integrated above the offset loop's corner

The first `noise` bench integrated from 250 kHz and called everything slower offset. That is wrong for this
comparator: the choppers flip once a conversion, so Gm1's 1/f noise at f is moved to fs/2 - f and stays in the
Nyquist band, and the offset loop removes noise only below about a fs / (2 pi), where a is the loop factor per
conversion. The bench also biased the comparator from ideal 5 uA sources, while the `bias` cell gives 5.13,
4.16 and 6.64 uA at tt, ss and ff, and held the aux gates with 100 kohm dividers.

`noise` now measures a at its own corner with a one-window transient (the held aux difference starts 10 mV
apart and a is the share that one null window removes), integrates from a fs / (2 pi) to 6.67 MHz, takes its
bias from the `bias` cell, and holds the aux gates at the DCIA's own held output. The figure stays an estimate
from `.noise`, because ngspice devices are silent in transient.

| Run | tt | ss | ff |
|---|---|---|---|
| first bench, first cut (CI run of 2026-12-25, commit d77dcb0) | 127.5 uV | 118.8 uV | 142.2 uV |
| new bench, first-cut netlists (scratch run of the same deck) | 139.1 uV | 137.5 uV | 141.0 uV |
| loop factor a, first-cut netlists | 0.352 | 0.274 | 0.450 |
| new bench, commit e566f2f (`signoff sim`) | 98.96 uV | 100.88 uV | 101.60 uV |
| loop factor a, the same runs | 0.356 | 0.285 | 0.456 |
| lower limit a fs / (2 pi), the same runs | 28.4 kHz | 22.7 kHz | 36.3 kHz |

The loop factors of the first cut agree with the note 'DCIA loop margin' (0.35, 0.29 and 0.45). The new
Gm1 sizes lower the noise, because the folding sinks and top sources have less gm (note 'DCIA reach short of
the raw offset spread').

## On the drawn core

The first drawing of the core (commit bc1e6d9) had enough systematic offset that the DCIA's held output settles
about 10.9 mV from zero at tt. The one-sided start then read the window moving the held difference away from
zero (9.50 to 10.03 mV) and a negative loop factor, and `.noise` stopped at a start frequency below zero. The
bench now runs the window twice, from +10 mV and from -10 mV, and takes a from the difference of the two runs,
which does not depend on where the loop settles. On that drawing at tt it gave 9.50 to 10.03 mV and -10.48 to
-2.19 mV, a = 0.3885 and 99.9 uV (`signoff sim` of `noise` at tt, 2026-12-25, working tree on commit a3b87fa).
