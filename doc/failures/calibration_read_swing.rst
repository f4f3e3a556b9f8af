==============================================
Bitline swing over 400 mV in calibration reads
==============================================

1. Failure
==========

The project's row ``bitline_swing`` holds the largest drop of any bitline in a read to 400 mV,
over every read cycle of the slice, calibration included. It is missed at tt, ss, ff and sf,
mostly by the first two reads of calibration, which save words 1023 and 1015 at trim code 7 as
the plan asks (471, 487, 519 and 423 mV). The host's reads swing at most 326 mV at tt, 383 mV
at ss, 369 mV at sf and 274 mV at fs, and 400.8 mV at ff, where calibration ends at code 5, and
the probes at code 6 of the ff search reach 469 mV. Every read at fs stays below 400 mV. The
figures come from the sign-off run of the README results table.

2. Attempts
===========

The attempts below are recorded with the run that measured each.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Largest swing at tt
     - Run
   * - 1
     - First landing, read wordline ended through a 0.84 um PMOS in each row gate and a 4 um
       driver NMOS
     - 1.25 to 1.35 V in every read
     - review of the first landing
   * - 2
     - Wordline end taken from the trim stage ahead of the SAE tree, 4 um row gate PMOS,
       16 um driver NMOS, one local inverter for each row group (read wordline tail note)
     - 548 mV in the save reads at code 7, 359 to 382 mV in host reads at code 4, schematic
       array
     - ``signoff sim signoff/figtide.toml slice --corner tt`` before the array was drawn
   * - 3
     - The same wordline end, with the extracted array and the charge-injection margin
     - 471 mV in the save reads at code 7, at most 326 mV in host reads at code 4
     - the sign-off run of the README results table

3. Cause
========

The wordline still falls 150 to 200 ps after SAE at the far end of the row, and the bitline
keeps falling at about 0.8 mV/ps until it does, so a read swings the bitline by its split at
SAE plus about 160 mV. At code 7 the split alone is near 320 mV at tt.

4. Fix
======

Not found yet. A save read at a lower code would cut the swing, but code 7 is the plan's choice
for a read whose result must be right before any code is known, and two such reads happen once
after each reset request. The row stays pending with its figure.
