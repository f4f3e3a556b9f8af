==============================================
Margin reference recovered too slowly
==============================================

1. Failure
==========

With a 100 kohm divider chain behind the margin reference, the margin at tt read 89 mV with the
3 ns sae cycle of the sense bench and about 2 mV more with a 6 ns cycle.

2. Cause
========

Each evaluation kicks the reference node by about 40 mV, and the 130 fF on that node recovers
through the chain with a time constant of 0.6 ns. At the next sae edge of the bench, 2.3 ns
later, the reference still stood 2.6 mV above its level.

3. Fix
======

The chain is now 50 kohm, in twenty units of 2.5 kohm, and recovers with a time constant of
0.3 ns. The two cycles then agreed within one ramp step (90.2 and 91.1 mV). The chain draws
36 uA at tt, only while the margin is on.
