=================================================
Written bitline not restored before the next read
=================================================

1. Failure
==========

With minimum precharge devices, a scratch write of zeros at ss left the written bitline at
1.46 V at the next rising edge, 160 mV under the supply. A read of a one on the same column in
the next cycle would have started against its own split.

2. Cause
========

The precharge starts only after the clock falls and the decode enable follows it, which leaves
about 4.5 ns. A 0.42 um PMOS at ss and -40 C needs longer to lift a full-swing bitline, and the
write gate lifts it only towards one threshold under the supply.

3. Fix
======

In a write, the precharge starts as soon as the write pulse ends (the write release signal in
the timing control), so the written lines have about 7 ns. The same run then ended at 1.596 V at
ss, 1.615 V at sf and 1.799 V at tt.
