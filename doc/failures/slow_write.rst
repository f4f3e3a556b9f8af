==================================
Write flip took 0.76 ns at typical
==================================

1. Failure
==========

The first write bench at tt flipped the far cell of row 127 0.76 ns after its wordline reached
50%, against the 1.0 ns limit with no room for the slow corners.

2. Cause
========

The write pulse was gated by a buffered copy of pre_b taken after the heavy precharge line, so it
started 0.88 ns after CLK, and the column write select, which drives 64 write gates and 820 um
of line, reached 50% only at 1.24 ns. The bitline therefore fell after the wordline had risen.

3. Fix
======

The write pulse now takes the precharge-off condition ahead of the line driver, and the write
pulse and write select drivers were enlarged. The write bench at tt then gave 0.25 ns.
