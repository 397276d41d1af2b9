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
