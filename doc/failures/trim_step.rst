=====================================================
Trim step too coarse and code 0 above the margin
=====================================================

1. Failure
==========

With the first trim delay, a scratch read of row 127 at tt gave 101 mV of bitline split at code 0
and about 95 mV more for each code, against the plan of code 0 below 90 mV and 35 to 60 mV a
step. Code 0 would then have passed with margin and the search would have proved nothing.

2. Cause
========

The cell reads about 144 uA at tt, so the bitline falls near 1 mV/ps, and each starved step
(starving device 0.42/0.80) added about 100 ps. The sense-enable drivers after the three bypass
multiplexers added about 0.3 ns more.

3. Fix
======

The starving device is now 0.42/0.25 and the sense-enable drivers were retuned. The scratch run
then gave 86 mV at code 0, 154 mV at code 1 and 226 mV at code 2 at tt. The step is still above
60 mV and stays open in the trim sweep note.
