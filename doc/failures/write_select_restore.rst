====================================================================
Written bitline left low when the write select closed with the timer
====================================================================

1. Failure
==========

In the first cut without the write pulse line, the column write select carried the whole write
timing. It opened with the decode enable and closed one long stage after the write wordline
ended, and the write drivers held the bus at the registered data for the whole write cycle. At
ss the slice split only 83.5 mV in the reads that follow a write, against 176.8 mV in the reads
that follow a read and 171.7 mV before the change, and the lowest half-selected bitline fell
from 1.325 to 1.250 V (``signoff sim signoff/figtide.toml slice --corner ss``). The tt run
passed every row.

2. Cause
========

Once the select closes, only the bitline's own 0.42 um precharge device lifts the written line,
which the driver has taken to ground. The write bench at ss with the bitlines saved left the
written line 150 mV under the supply 0.2 ns after the next rising edge, where the circuit before
the change left 47 mV. Before the change the write pulse released the bus first and the select
stayed open until the decode enable fell, so the bus pull-up lifted the line through the open
write gate to one threshold under the supply within 0.7 ns at tt. A read of the opposite data in
the same column, which the pattern and the calibration both make in the next cycle, starts with
its reference line low by the difference.

3. Fix
======

The write drivers take the end of the write from pre_b, which every sense amplifier already
receives and which falls as the write timer ends. Each driver is enabled by data_write (the
registered write, a level that only changes where writes begin and end) and pre_b, and the
column write select stays open until the decode enable falls. The bus is released while the
write gate is still open, and the written line is lifted through it as before. Each bit puts
two minimum gates on pre_b, and those of the other 30 bits are lumped on it. The scratch write
bench at ss then left the written line 48.4 mV under the supply 0.2 ns after the next rising
edge, against 47.3 mV before the change. The slice at ss split 173.1 mV after a write and
178.1 mV after a read, with the lowest half-selected bitline at 1.349 V.
