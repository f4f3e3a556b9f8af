=====================
Figtide supply budget
=====================

1. Measured charge per cycle
============================

The supply row of the specification holds the mean current over the read and write pattern at
100 MHz, typical, 27 C, to 0.6 mA, which is 6.0 pC a cycle. The slice bench measures it over
the 32 cycles of the pattern (16 writes and 16 reads), from half a cycle before the first write
to half a cycle after the last read.

The table below splits that charge by block group and, inside the groups, by the driver of each
long line. It comes from one tt run of the slice deck on the schematic blocks and the extracted
array, with the drain current of each line's pull-up device saved beside the group supplies.
That run had 6.5 fF injection capacitors in the sense amplifiers; they are idle in the pattern,
and its group currents equal those of the sign-off run to four digits. A line's charge is the
mean current of its pull-ups times the 10 ns cycle, so it holds the charge of the line and the
crowbar current of its driver.

.. list-table::
   :header-rows: 1

   * - Group or line
     - Charge (pC per cycle)
     - Current (mA)
   * - array: cells and bitline precharge
     - 0.72
     - 0.072
   * - decoder
     - 2.06
     - 0.206
   * - of which the 16 wordline drivers
     - 0.91
     - 0.091
   * - timing
     - 2.54
     - 0.254
   * - of which pre_b
     - 0.68
     - 0.068
   * - of which pd_enable
     - 0.39
     - 0.039
   * - of which wl_enable_b
     - 0.38
     - 0.038
   * - of which write_pulse
     - 0.28
     - 0.028
   * - column: mux, write drivers, sense amplifiers
     - 0.96
     - 0.096
   * - of which the write selects
     - 0.26
     - 0.026
   * - of which the read selects
     - 0.16
     - 0.016
   * - of which the local SAE drivers
     - 0.11
     - 0.011
   * - registers and output drivers
     - 0.43
     - 0.043
   * - of which clk_gated
     - 0.13
     - 0.013
   * - controller output buffers (slice bench only)
     - 0.06
     - 0.006
   * - total
     - 6.77
     - 0.677

A write cycle carries the write pulse and write select, 0.56 and 0.51 pC, and a read cycle the
read select and local SAE drivers, 0.31 and 0.21 pC. The rest of the decoder (1.15 pC) is the
predecode lines, the row gates and the dynamic row nodes that pd_enable precharges. The rest of
the timing group (0.81 pC) is the replica, the trim stage, the global SAE driver and the gates
ahead of the drivers above.

2. Against the limit
====================

The table was measured at commit 93625f6, before the wordline end was resized to meet the
bitline swing row and before the write pass gates were widened. The slice now draws 0.720 mA at
tt (array 0.065, decoder 0.218, timing 0.273, column 0.115, registers and outputs 0.043,
controller buffers 0.006 mA; README results table)
against 0.6 mA, and against a goal of 0.55 mA; the line-by-line split has not been measured
again. The lines that
cross the full macro width (pre_b, pd_enable, wl_enable_b, write_pulse, the wordlines and the
selects) carry 3.1 pC of the 6.8 pC. The attempts so far are recorded in the supply note. The
row stays in ``signoff/pending`` with its figure.
