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

7. Attempts at the causes
=========================

The line table of the supply budget note showed the charge going to enables and predecode lines
that switch in every cycle, to write_pulse, to a write timer that ran in reads, and to lumped
wordline gates heavier than a real row. The attempts below were made on those causes. Attempts 4
to 11 and 13 were scratch runs of the slice's 32 pattern cycles at a fixed trim code 5 in plain ngspice,
with the controller-side pins moved 0.25 ns after the falling edge as the controller moves them
(the scratch deck is not kept; its supply is the slice bench's without the controller's buffers,
0.006 mA). Attempt 12 is the write path's own series, measured with the slice bench. The other
figures are ``signoff sim signoff/figtide.toml slice --corner tt`` runs, controller buffers
included.

.. list-table::
   :header-rows: 1
   :widths: 6 54 14 26

   * - Attempt
     - Change
     - Supply (mA)
     - Result
   * - 4
     - 4:16 and 3:8 pulsed predecoding into dynamic NAND2 rows precharged by their group's
       3:8 line, lumped wordline gates at 0.763 of a device with its channel at vss (a real
       row's gate charge), pd_enable driver halved, local wordline enable gated by its group
     - 0.670
     - 44 uA less, but the split at code 5 grew by 60 mV: the lighter rows start the wordline
       50 ps earlier while SAE moved 15 ps later
   * - 5
     - wl_enable_b kept inside the sense timing; a stop line (stop_b) into one group gate
       (NAND4 with the static group select) and a 14 um enable inverter per group
     - 0.656 (slice bench 0.661)
     - split back near its place, but the write wordline widened to 0.54 ns (half-selected
       1.354 V) and the code-7 swing reached 375.6 mV
   * - 6
     - row driver 30/24 to 26/20 um and its enable devices for the 20% lighter row
     - 0.642
     - kept
   * - 7
     - row selects pulled down by the stop through one 1 um device a row, with the rows'
       select pull-ups on a shared header
     - 0.640
     - not kept: the far-end wordline fell 95 ps later, and the bitlines took 13.5 uA more
   * - 8
     - the stop line replaced by a clock-gated enable (NOR3 of the clock, sense fire and write
       end) across the rows
     - 0.623
     - not kept: its three-high pull-up started the wordline 120 ps late, split 77 mV at code 5
   * - 9
     - stop line released only while pd_enable is low, with a weak keeper while it is high, so
       the group's enable cannot restart a row whose select is still set
     - 0.644
     - kept; the row select is precharged 1.3 ns before the stop returns at tt
   * - 10
     - write timer capacitor 6 to 5 um for the faster row start
     - 0.636
     - kept
   * - 11
     - read bitline restore from SAE, the replica held until the clock falls (read bitline
       restore note)
     - 0.654
     - kept for the restore row, at 8 uA in the timing group and a window 40 ps longer
   * - 12
     - write_pulse removed: drivers enabled by data_write and pre_b, write-through from the
       drivers, the timer only in writes, lighter select pre-drivers (write select restore note)
     - 0.683 from 0.720
     - kept, 36.5 uA less on the circuit before attempt 4
   * - 13
     - seven replica cells instead of six, for the longer window
     - 0.651
     - kept, split at code 5 back to 167 mV
   * - 14
     - the merged circuit of attempts 4 to 13
     - 0.617
     - every row but restore met at tt, ss, ff and sf; the fs run was stopped for memory
   * - 15
     - write timer capacitor 5 to 4 um, group gate pull-down and enable pull-up halved
     - 0.597
     - not kept: the first write to a new group lost its wordline in the write bench, and the
       slower enable had also shortened the read window
   * - 16
     - attempt 15 with the group gate and enable pull-up restored
     - 0.610
     - the circuit of the README results table

8. Where it stands
==================

The slice draws 0.610 mA at tt, 1.7% over the limit, against 0.720 mA at the start of these
attempts. The decoder group fell from 0.218 to 0.177 mA, the timing group from 0.273 to 0.202 mA
and the column group from 0.115 to 0.104 mA. The registers rose from 0.043 to 0.050 mA with
data_write, and the array from 0.065 to 0.071 mA, because the calibrated split at tt is 172 mV
against 157 before. The row stays in ``signoff/pending`` with this figure. The charge left is
largely in lines that every access must swing: the wordline (0.44 pF), pre_b across 512
precharge gates, and the bitlines of the 16 columns of the row.
