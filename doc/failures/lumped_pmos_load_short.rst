================================================
Lumped PMOS gate loads shorted the supply
================================================

1. Failure
==========

The first write bench at tt drew 17.6 mA from the decoder supply and 2.3 mA from the timing
supply at its operating point, and the transient crawled.

2. Cause
========

The lumped gate loads of the other 112 rows on pd_enable, and of the other local drivers on the
global sense-enable line, were PMOS devices written with their drain at vss and source at vdd.
With the gate low they were on, a direct path across the supply.

3. Fix
======

Every lumped PMOS load now has drain, source and bulk at vdd, so only its gate capacitance
remains. The precharge and column select loads were written that way already.
