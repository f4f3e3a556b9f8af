=======================================
Supply current above 0.6 mA at typical
=======================================

1. Failure
==========

The supply row of the specification allows 0.6 mA over the read and write pattern at 100 MHz,
typical, 27 C. The slice bench misses it at tt.

2. Attempts
===========

The attempts below are recorded with the run that measured each. All figures come from the
schematic slice bench at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Supply (mA)
     - Run
   * - 1
     - First cut, with the precharge devices already reduced to 0.84 um
     - 0.873 (array 0.229, decoder 0.184, timing 0.323, column 0.093, io 0.040, controller
       buffers 0.005)
     - ``signoff sim signoff/figtide.toml slice --corner tt``, first whole-slice run
   * - 2
     - Write wordline pulse shortened by two long-channel stages, row precharge devices on
       pd_enable halved
     - 0.885
     - sign-off run of the first landing
   * - 3
     - Read wordline ended from the trim stage ahead of the SAE tree, bitline precharge
       devices at 0.42 um without equalisers, read select only in reads, write select gated
       by the write, lighter write gates and select drivers, replica wordline off at its
       detector
     - 0.677 (array 0.072, decoder 0.206, timing 0.254, column 0.096, io 0.043, controller
       buffers 0.006), extracted array
     - the sign-off run of the README results table

3. Cause
========

The charge of each line is measured in the supply budget note. The lines that cross the full
macro width carry about 3.1 pC of the 6.8 pC a cycle: the wordline drivers 0.91, pre_b 0.68,
pd_enable 0.39, wl_enable_b 0.38, write_pulse 0.28, and the selects 0.42. Each is swung rail to
rail on every access, with a wire of several hundred femtofarads and the gates of the other
columns or rows.

4. Fix
======

Not found after three attempts. The next candidates are a reduced swing on pre_b and
wl_enable_b, and pd_enable split into local drivers. The row stays pending with its figure.

5. After the wordline end was resized
=====================================

Meeting the bitline swing row cost supply (calibration read swing note): with the wordline end
sized for its falling edge, six replica cells and the longer write timer, the slice gives
0.701 mA at tt (array 0.065, decoder 0.218, timing 0.273, column 0.096, io 0.043, controller
buffers 0.006), against 0.677 mA before. The decoder and timing groups carry the larger end
devices and their gate load on wl_enable_b and wle_local, which switch every cycle; the array
group fell from 0.072 to 0.065 mA, the shorter read tail saving more than the longer write
wordline costs. The row
stays pending with this figure. The line-by-line table that the supply budget note held then was
measured before this change.

6. After the write pass gates were widened
==========================================

The write pass gates, their lumped loads and the write select drivers were widened so that
writes hold at ff devices with high wire R and C (*Writes lost at ff devices with high wire
resistance and cap*). The ``make check`` run at commit b594740 gives 0.720 mA at tt, with the
column group at 0.115 mA against 0.096 before and every other group unchanged. The row stays
pending with this figure.
