=========================================
Bitline precharge ran on the wrong phase
=========================================

1. Failure
==========

In the first timing run of the clock, decode and sense-enable path at tt, pre_b fell 0.8 ns after
the rising clock edge and rose after the falling one, so the bitlines were precharged during the
access and left floating while the clock was low.

2. Cause
========

pre_b was taken from pd_enable through three inverters, an odd count, so it was the complement of
the decode enable instead of a delayed copy.

3. Fix
======

pre_b is now the OR of clk_gated and pd_enable, a NOR gate and one large inverter. It is released
with the clock, ahead of the wordline, and restored only after pd_enable falls, after every
wordline is off.
