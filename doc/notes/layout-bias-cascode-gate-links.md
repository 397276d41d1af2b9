# Cascode gate links on the drain strips in the bias

The first draw of the bias cell (working tree on commit b370978, `make layout` on 2026-12-25) stopped in the layout script's own met2 check before any cell was written. The check found the gate links of the three output cascodes (M10, M12, M14) on the same x as their drain links (ibg1, ibg2, ibd).

Cause: each cascode is drawn as two fingers around one drain strip, and its gate bar was taken up to the ncas track at the middle strip's x, which is where the drain also rises to its own track in the same channel.

Fix: the gate bar of each cascode runs out past its ring, and the ncas link rises in the gap to the next device. The next draw (commit eac44ee, `signoff run signoff/himmel_sar_core.toml --only drc,lvs,pex`) gave no violation in Magic or the KLayout deck and an LVS match of 19 devices and 5 ports.
