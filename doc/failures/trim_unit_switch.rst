===================================================
Trim steps did not follow the cell at slow corners
===================================================

1. Failure
==========

With the single starved stage and unit loads switched by a PMOS, a scratch trim sweep gave a
step of 27 mV at ss and 55 mV at ff, against 35 to 60 mV at every corner. The delay of one step
was 44 to 51 ps at every corner, while the bitline slope moved from 0.59 to 1.27 mV/ps.

2. Cause
========

The PMOS switch carried the unit's charge only while the starved node stayed well above its
threshold. Near the fire threshold, and more so at ss and cold, the switch was too resistive for
the unit to follow the node, so the unit's load shrank where the cell was slow.

3. Fix
======

Each unit is joined through a transmission gate, so it loads the node over its whole fall. The
scratch sweep then gave steps of 43 to 57 mV after the first code at every corner, about one
delay step per 44 ps at tt and per 80 ps at ss, in proportion to the cell.
