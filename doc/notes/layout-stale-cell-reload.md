# Bias drawn over its own previous cell

A second run of the references' layout script into build/layout (working tree on commit e06c84e, `make layout`, then `signoff run signoff/himmel_sar_core.toml --only drc,lvs,pex` on 2026-12-25) gave thousands of errors in both DRC decks on the bias, and LVS found ibg1, ibg2, ibd and vss shorted and vdd open.

Cause: `make layout` only wipes build/layout when the core is redrawn. The script opens each cell with `load`, and Magic read the bias.mag left by the earlier run, so the new cell was painted over the old one.

Fix: the make rule removes the references' own cells before Magic starts. The next run of the same commands gave no violation in either deck and an LVS match of 19 devices and 5 ports.
