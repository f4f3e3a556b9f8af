=================================
Trim sweep at the typical corner
=================================

1. Result
=========

The split at sense-enable was read for every trim code with ``make trim-sweep CORNER=tt``
(``scripts/trim_sweep.py``), on the schematic slice with the margin off. Each code reads word
1023 (ones) and word 1015 (zeros) at position 7, and the smaller of the four splits is given.
The table below holds the run made after the write pulse was shortened, at tt.

.. list-table::
   :header-rows: 1

   * - Code
     - Split (mV)
   * - 0
     - 112.0
   * - 1
     - 181.8
   * - 2
     - 259.2
   * - 3
     - 341.4
   * - 4
     - 475.3
   * - 5
     - 573.4
   * - 6
     - 656.3
   * - 7
     - 720.3

2. Against the plan
===================

Code 6 gives far more than 250 mV, as planned. Two plan targets are missed at tt. Code 0 gives
112 mV, above the 90 mV below which it must stay, so a code 0 that passes with the 118 mV margin
of the sense amplifier proves only that margin, and the calibration at tt returns code 1. Each
step adds 70 to 134 mV against 35 to 60 mV, because the bitline falls near 1 mV/ps and a starved
step still costs about 75 ps. The step at code 4 is the largest, because the four-step segment
replaces a bypass of three multiplexers. Both stay open in ``signoff/pending`` (``trim_range``).
The sweep at the other corners has not been run.
