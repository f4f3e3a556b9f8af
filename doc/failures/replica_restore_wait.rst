=======================================
Replica restore held back by a slow SAE
=======================================

1. Failure
==========

With the bitline precharge started from SAE in a read, the replica's precharge was first made to
wait for SAE to fall. A scratch run of the pattern at ss and code 5 then gave 3.39 ns of access,
reads after reads split by 491 to 536 mV, and a bitline swing of 572 mV.

2. Cause
========

At the falling clock edge only the 1 um clock device of the global sense-enable line pulls it up,
so SAE fell 2.3 ns after CLK at ss. The replica bitline then rose through two PMOS in series and
reached only 1.54 V of 1.62 V by the next rising edge. sense_fire was still high, so the wordline
enable fell 1 ns late and the read's wordline and SAE moved with it.

3. Fix
======

A clock device in parallel with the SAE device restores the replica from the falling edge, as
before the change. The SAE device alone keeps the replica precharged at the rising edge, so the
release there is still set by pre_b, and the pair is off only in the high phase after SAE has
fired.
