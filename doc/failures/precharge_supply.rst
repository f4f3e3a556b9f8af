=============================================
Precharge line load broke the supply budget
=============================================

1. Failure
==========

The precharge block as first sized (2.4 um bitline devices, 0.84 um equalise) restored a written
bitline in under 2 ns at ss, but put 1.58 pF on pre_b, about 5.1 pJ a cycle or 0.28 mA at tt.

2. Cause
========

The restore target of 2 ns was far shorter than the 5 ns clock-low phase, and every one of the
256 columns of the full row hangs on the line.

3. Fix
======

The bitline devices are 0.84 um and the equaliser 0.42 um, which roughly halves the line load.
The whole supply row is still missed, see the supply note.
