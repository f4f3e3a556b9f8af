==============================================
Bitline swing over 400 mV in calibration reads
==============================================

1. Failure
==========

The project's row ``bitline_swing`` holds the largest drop of any bitline in a read to 400 mV,
over every read cycle of the slice, calibration included. Until the wordline end was resized it
was missed at tt, ss, ff and sf, mostly by the first two reads of calibration, which save words
1023 and 1015 at trim code 7 as the plan asks (471, 487, 519 and 423 mV at commit 93625f6). The
host's reads then swung at most 326 mV at tt and 400.8 mV at ff (code 5), and the probes at
code 6 of the ff search reached 469 mV.

2. Attempts
===========

The attempts below are recorded with the run that measured each. Attempts 4 to 6 were scratch
copies of the trim sweep's read deck (words 1023 and 1015 at code 7, position 7) with the
wordline end nodes saved; the swing there is that of columns 7 and 15 only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Largest swing
     - Run
   * - 1
     - First landing, read wordline ended through a 0.84 um PMOS in each row gate and a 4 um
       driver NMOS
     - 1.25 to 1.35 V in every read at tt
     - review of the first landing
   * - 2
     - Wordline end taken from the trim stage ahead of the SAE tree, 4 um row gate PMOS,
       16 um driver NMOS, one local inverter for each row group (read wordline tail note)
     - tt: 548 mV in the save reads at code 7, 359 to 382 mV in host reads at code 4,
       schematic array
     - ``signoff sim signoff/figtide.toml slice --corner tt`` before the array was drawn
   * - 3
     - The same wordline end, with the extracted array and the charge-injection margin
     - tt 470.7, ss 486.6, ff 519.4, sf 422.8, fs 374.2 mV
     - sign-off run ``make check`` at a4ba980
   * - 4
     - Row gate PMOS 8 um, local enable NMOS 8 um, stop_b NMOS 4 um
     - tt 414 mV (split at SAE 352 mV); the far-end wordline reached 0.4 V 126 ps after SAE,
       against 218 ps before
     - scratch read deck at tt, code 7
   * - 5
     - Driver NMOS 24 or 32 um with the row gate NMOS stack left at 3 um
     - tt 311 and 276 mV, but only because the wordline rose 90 to 110 ps later: the split
       at code 7 fell to 260 and 225 mV, so the gain was not in the turn-off
     - scratch read deck at tt, code 7
   * - 6
     - Row gate PMOS 12 um and NMOS stack 4.5 um, local enable 10 / 8 um, wl_enable_b PMOS
       32 um and NMOS stack 12 um, driver NMOS 24 um, six replica cells
     - tt 358, ss 342, ff 387, sf 309, fs 300 mV at code 7; the slice met the row at tt, ss,
       ff and sf, but supply rose to 0.722 mA at tt
     - scratch read decks at each corner; ``signoff sim signoff/figtide.toml slice`` at each
       corner
   * - 7
     - As attempt 6 with the row gate PMOS at 6 um, its NMOS stack at 3.5 um, the local
       enable at 8 / 6 um and the wl_enable_b NMOS stack at 8 um; write timer capacitor 6 um
       (write wordline width note); trim unit capacitor 1.9 to 1.7 um
     - tt 344.9, ss 341.0, ff 373.8, sf 290.8, fs 290.7 mV, met at every corner
     - ``signoff sim signoff/figtide.toml slice`` at each corner, and the sign-off run of the
       README results table

3. Cause
========

Swing and split are set by different edges. The split is the drop at SAE; the swing is the
drop when the far end of the wordline has fallen, and the cell keeps pulling the bitline down
at 0.8 mV/ps (tt) to 1.1 mV/ps (ff) until then. Both start from the same trim stage, so the
swing at a code is its split plus a tail set only by how much later the far-end wordline falls
than SAE rises; moving SAE does not change it. Before the change the far end fell through five
stages (stop_b, wl_enable_b, the local enable, the row gate and the driver) sized for their
rising edges, 150 to 220 ps after SAE, a tail of about 150 mV at tt and 220 mV at ff on top
of a code-7 split of 300 to 330 mV.

4. Fix
======

The falling edge of each of the five stages was sized for the turn-off: stop_b NMOS 5 um,
wl_enable_b PMOS 32 um, local enable NMOS 8 um, row gate PMOS 6 um, driver NMOS 24 um, with the
row gate's NMOS stack at 3.5 um so that the larger driver does not delay the wordline's rise.
The tail is now about 60 mV at tt and 90 mV at ff. The larger row gate PMOS of attempt 6 cut
the tail by a few mV more but loads wle_local, which all 16 rows of a group see every cycle,
so it cost about 45 uA of supply. Attempt 7 keeps most of the gain; the supply is 0.701 mA at
tt against 0.677 mA before the change (supply note).

The faster wordline also rose earlier and raised the split at every code by 30 to 60 mV, so
the trim stage starts earlier with six replica cells instead of five, and the trim unit
capacitor is 10% smaller, which holds code 7 at ff to 256 mV of split and 374 mV of swing. The
calibrated code is now 5 or 6 (README results table). The cost is in the trim sweep note: code
6 gives 222 to 229 mV at tt and ss, further from the plan's 250 mV, which stays open there.

5. Cost outside CI
==================

The smaller step and the earlier trim start leave less split above the code that passes the
margin probe: calibration adds one code, now about 40 mV at tt, where it added about 45 mV
before. Two runs outside CI fall short of the 120 mV split row since the change (README, runs
outside CI): ``make calibrate-then-move`` at ff, calibrated at 1.98 V -40 C and read at
1.62 V -40 C, gives 114.7 mV at code 6 (the other nine cases are met), and ``make
slice-mismatch`` at seed 1 gives 101.6 mV at code 5 in the worst column, whose cell is weaker
than those of words 1023 and 1015 that the probe reads (seeds 2 to 5 give 143.2 to 152.2 mV).
Before the change all ten and all five were met. Both stay in ``signoff/pending`` with their
figures; the swing row and these two pull against each other through the size of a step.
