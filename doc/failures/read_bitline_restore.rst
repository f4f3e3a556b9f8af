===================================
Split set by the column's last read
===================================

1. Failure
==========

At tt the slice's reads split from 156.9 to 189.1 mV while SAE moved by at most 13 ps. The four
lowest followed a read that had left the opposite bit on the same column.

2. Cause
========

A read swings every column of its row, not only the selected one, by about 235 mV at tt. The
precharge started only after CLK fell and the decode enable followed it, which left about 4.4 ns
before the next rising edge. A 0.42 um device restores a bitline with a time constant of about
1.2 ns at tt, so the line that had fallen was still 6 to 8 mV under VDD at the next edge (8.2 mV
at worst in a scratch run of the pattern at code 5), while its partner was at VDD. A later read
that needs that line to stay high starts with its split short by the difference, and the residue
lasts until the row's next read of that column. The sense nodes were at VDD at every edge, and the
array end of each bitline followed the precharge end within 0.2 mV, so neither the sense node
precharge nor the column load was the cause.

3. Fix
======

In a read, the precharge starts once SAE has latched, from SAE delayed by three inverters (the
read release in the timing control), as a write's precharge already starts at the end of its
pulse. The bitlines then have about 8 ns. pre_b still swings once a cycle, so the restore costs no
line charge. Widening the 512 bitline devices of the row instead would have added to the 0.67 pC
that pre_b carries each cycle.

The replica bitline's precharge stays off in the high phase after SAE has fired. A replica restored
there would let sense_fire and so SAE fall, and the read release would then stop the bitline
precharge again before the clock falls. (In the first cut, with the wordline enable still set by
sense_fire through the clock, it also let the wordline enable fall again; the stop line now waits
for pd_enable to fall.)

The own row restore holds the largest drop of any bitline or sense node below VDD at the rising
CLK edge of every access to at most 10 mV.

4. Result
=========

The slice sign-off runs at tt gave the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - split, worst read (mV)
     - 156.9
     - 167.1
   * - split, best read (mV)
     - 189.1
     - 192.2
   * - restore (mV)
     - not measured
     - 2.5
   * - access (ns)
     - 1.755
     - 1.766
   * - supply (mA)
     - 0.720
     - 0.7259

The supply rose by 5.9 uA, in the timing group and the registers, from the release inverters,
the wider precharge stack and the replica's two precharge devices. The split still spans 25 mV.
In a scratch run the reads' residue at the edge was under 2 mV, and the split followed the time
from the wordline's start to SAE, which is about 25 ps longer when the row was also the last one
accessed.

At ss and sf the restore row is not met. A written line is 48 to 51 mV under VDD at the next edge
at ss and 12.8 mV at sf, and at ss a line read at code 7 early in calibration is 10.7 mV low. The
write gate lifts a written line only to about one threshold under VDD, and a 0.42 um device with
slow PMOS at 1.62 V takes the rest too slowly in the 7 ns after the write pulse. Reads leave at
most 2.6 mV at sf.
