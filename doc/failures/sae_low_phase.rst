=========================================
Sense enable held through the low phase
=========================================

1. Failure
==========

At ss, after SAE was gated by the wordline enable, a scratch run showed SAE high through the
whole low phase after each read, falling only at the next rising edge, and at 7 to 35% of VDD in
the cycle after a read.

2. Cause
========

SAE fell only when the fire signal fell, which waits for the replica bitline to be precharged.
At ss the 1 um replica precharge device took about 2 ns to restore the line, and the
sense amplifier needs SAE low to reset before the next read.

3. Fix
======

The global sense-enable gate also takes the gated clock, so SAE falls at the falling edge, and
the replica precharge device is 2 um. SAE in the following cycle then stayed at 0.1% of VDD at
every corner.
