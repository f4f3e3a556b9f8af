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
     - see the README results table
     - the sign-off run of the README results table

3. Cause
========

The timing group draws the most. It drives pd_enable, pre_b and the sense-enable line across
the full macro width on every access, each with a line of several hundred femtofarads swung rail
to rail, and its large drivers see slow input edges. The array group is dominated by the
half-selected bitlines that fall while the write wordline is on.

4. Fix
======

Not found yet. The next attempt is to split the energy of the timing group by node, to take the
precharge line to a reduced swing or to a per-group local driver, and to shorten the read
wordline further. The row stays pending with its best figure.
