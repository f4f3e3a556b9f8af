===============================================
Write wordline too long for half-selected lines
===============================================

1. Failure
==========

With the write wordline timed by a chain of long-channel inverters, a scratch write run left the
half-selected bitlines at 0.79 V at ss and 0.99 V at sf, against 1.2 V. The wordline lasted
1.17 ns at ss and 0.59 ns at ff, so it followed the logic corner and not the cell.

2. Cause
========

The half-selected lines fall at the cell's read current for as long as the wordline is on. A
logic delay is long where the cell is fast at sf and short where it is slow at fs.

3. Fix
======

The write wordline end is a node discharged through a copy of the cell's read stack from the
decode enable, sized so that the wordline lasts about 1.7 times the flip time at every corner
(tt 0.44 ns against a flip of 0.26 ns, fs 0.60 against 0.38). The half-selected lines then ended
at 1.39 V at tt and at 1.20 V at sf, the lowest. Twice the flip time, as first planned, would
have taken them under 1.2 V at sf and ss, so the half-selected row decided the width.

4. After the read wordline end was sped up
==========================================

The read wordline's turn-off shares stop_b, wl_enable_b, the local enable and the row gate with
the write wordline's end, so sizing them for a quick fall (calibration read swing note) also
ended the write wordline earlier. The write bench at fs then failed: the cell in row 15,
column 7 never flipped (4 errors), and the tt slice read two bits wrong with a split of the
wrong sign
(``signoff sim signoff/figtide.toml write --corner fs`` and ``slice --corner tt``). The timer's
gate capacitor went from 4 to 6 um; in scratch copies of the fs write deck 5 um flipped the cell
in 0.420 ns and 6 um in 0.419 ns, and 6 um was kept for margin. The write bench then flipped at
every corner (0.268 ns at tt, 0.419 ns at fs), and the half-selected lines stay at 1.31 V or
more (sf), above the 1.2 V row.
