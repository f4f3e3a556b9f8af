=====================================
Standby current above the stretch row
=====================================

1. Failure
==========

The stretch row of the specification asks for at most 5 uA of slice standby current with CEn
high, at the fast corner and 85 C. The standby bench (CEn high, WEn low, the clock running at
100 MHz) measures 45.4 uA at ff on the circuit of the README results, split by supply group as
array 0.99, decoder 26.31, timing 3.24, column 7.57 and registers and pins 7.29 uA.

2. Cause
========

The decoder group is nearly all off-current of the sixteen 30 um wordline driver PMOS devices,
whose wordlines sit low. The column group is the eight 16 um write select drivers and the 8 um
read select pull-downs. The register group is mostly the clock input buffer and the clock gate
front end, which switch about 37 fF at 100 MHz while CEn is high.

3. Attempts
===========

Each attempt below was simulated on a copy of the circuit and was not kept in the product. The
standby figure is the standby bench at ff, run with
``signoff sim signoff/figtide.toml standby --corner ff`` (schematic blocks). The read figures come
from a read deck at tt (schematic blocks with the drawn array's extraction) of four deselected
cycles followed by reads of words 1023, 1015 and 1023 at trim code 5. The headers' virtual
rails start at 0 V, so the first read shows the wake-up from a fully discharged rail. The
header gate is driven from the clock gate's CEn latch, which is transparent while CLK is low,
so the header turns on half a cycle before the access.

The table below gives the standby current and the three reads of each attempt against the
unchanged circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Standby at ff (uA)
     - Split of reads 1, 2, 3 at tt (mV)
     - Access of reads 1, 2, 3 at tt (ns)
   * - none
     - circuit of the README results
     - 45.4
     - 182.5, 170.7, 171.7
     - 1.759, 1.747, 1.749
   * - 1
     - one 60 um PMOS header shared by the 16 wordline drivers, off while CEn is latched high
     - 25.4 (decoder 6.3)
     - 134.9, 119.3, 120.5
     - 1.755, 1.750, 1.754
   * - 2
     - the same header at 240 um
     - 25.5 (decoder 6.4)
     - 168.5, 157.3, 158.1
     - 1.759, 1.747, 1.753
   * - 3
     - attempt 2, a 64 um header on the eight write select drivers, and the clock input
       inverters halved (0.42/0.84 um and 1/2 um)
     - 18.3 (column 2.2, registers and pins 5.5)
     - 173.3, 150.4, 152.4
     - 1.792, 1.772, 1.780

The first read after standby is no worse than the later reads in any attempt, so with CEn set
half a cycle ahead of the edge the wake-up costs nothing beyond the steady loss of each header.
With CEn set up closer to the edge the header has less time to recharge its rail; that case was
not simulated. The steady loss is large. The 60 um header is too weak for the current of a
rising wordline, and cuts the split at code 5 by 51 mV. At 240 um it still costs 13 mV, and
the smaller clock front end adds 33 ps of access.

4. Fix
======

Not found. Attempt 3 leaves 18.3 uA, made up of the predecoder line drivers (decoder 6.4), the
clock front end switching at 100 MHz (5.5), the timing drivers (3.2), the select drivers (2.2)
and the cells (1.0). Reaching 5 uA with the clock running would need a header on every driver
that crosses the macro and a clock gate whose switched load stays under about 25 fF, at a cost
in split and access that the calibrated margin does not leave room for. None of the attempts
was kept, because each costs split or access and none meets the row. The stretch row stays
printed with 45.4 uA.

5. After the write pass gates were widened
==========================================

The wider write select drivers of the fix in *Writes lost at ff devices with high wire
resistance and cap* raise the standby figure to 48.0 uA at ff (``make check`` at commit
b594740). The attempts above were made before that change and were not repeated.
