==============================================
Read and write enables settled after the clock
==============================================

1. Failure
==========

In a scratch run of two reads, two writes and a read at tt, the first slice cut raised
write_pulse to 1.03 V in the read that followed a write, and fired SAE at 1.28 ns in the write
that followed a read. A read after a write fired SAE 160 ps later than a read after a read.

2. Cause
========

The write mode came from the WEn flop, so it changed 120 to 160 ps after the clocked enables
that it gates (pre_off, wle_raw) had already risen. For that time each cycle ran in the mode of
the cycle before.

3. Fix
======

WEn is latched beside CEn in the clock gate while the clock is low, and read and write are
buffered from that latch, so both are settled before the clock rises. The WEn flop is gone. The
same scratch run then showed no write pulse in any read and no SAE in any write at all five
corners, and SAE at the same time in reads after reads and after writes. The slice's own rows
on the write pulse in reads and SAE in writes hold it.
