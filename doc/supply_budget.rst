=====================
Figtide supply budget
=====================

1. Measured charge per cycle
============================

The supply row of the specification holds the mean current over the read and write pattern at
100 MHz, typical, 27 C, to 0.6 mA, which is 6.0 pC a cycle. The slice bench measures it over
the 32 cycles of the pattern (16 writes and 16 reads), from half a cycle before the first write
to half a cycle after the last read.

``make line-charge`` (``scripts/line_charge.py``) splits that charge by line. It copies the
schematic blocks and the drawn array's extraction into ``build/line_charge/circuit`` and, in the
copies only, places a zero-volt source between each block's supply port and the supply terminals
of the devices on each line. A pull-up is metered on its drain net, a series PMOS stack on its
output, a lumped load on the line at its gate, and a capacitor to the supply on its other net.
The deck runs the slice pattern, with the read-back of words P and R ahead of it, at tt with trim
code 5 and the margin off held on the controller's pins, and the host pins that the controller
passes on delayed by its bridge delays. Each source's charge is taken over the
slice bench's pattern window and grouped by the name of its net. A net that no label claims is
counted under the rest of its block. The run fails where the meters of a group do not close to
1% on its supply, or where the pattern reads a wrong bit.

The table below gives the charge of each line, largest first. It comes from ``make line-charge``
at commit 969e91d, on the circuit of commit fd33f7c (schematic blocks with the extracted
array, tt, 1.80 V, 27 C). The meters close on every block supply to better than 0.01%. A
line's charge holds the charge of the line and the crowbar current of its driver.

.. list-table::
   :header-rows: 1

   * - Line
     - Supply group
     - Charge (pC per cycle)
     - Current (mA)
   * - wordlines
     - decoder
     - 0.918
     - 0.0918
   * - bitline restore (bitlines, sense nodes, write buses)
     - array 0.639, column 0.158
     - 0.797
     - 0.0797
   * - pre_b
     - timing
     - 0.679
     - 0.0679
   * - predecode lines
     - decoder
     - 0.621
     - 0.0621
   * - wl_enable_b
     - timing
     - 0.458
     - 0.0458
   * - write selects
     - column
     - 0.395
     - 0.0395
   * - pd_enable
     - timing
     - 0.373
     - 0.0373
   * - rest of timing_control (stop_b, p1, decode enable chain, wp_b)
     - timing
     - 0.367
     - 0.0367
   * - wle_local
     - decoder
     - 0.349
     - 0.0349
   * - rest of input_register (clk_gated, clock buffers, flops)
     - io
     - 0.291
     - 0.0291
   * - write_pulse
     - timing
     - 0.272
     - 0.0272
   * - rest of column_mux (enable_b, select, decode)
     - column
     - 0.167
     - 0.0167
   * - read selects
     - column
     - 0.153
     - 0.0153
   * - rest of row_decoder (dynamic rows, predecoder gates, address complements)
     - decoder
     - 0.149
     - 0.0149
   * - wl_b
     - decoder
     - 0.149
     - 0.0149
   * - global SAE
     - timing
     - 0.144
     - 0.0144
   * - local SAE
     - timing
     - 0.142
     - 0.0142
   * - write select gates and wenable
     - column
     - 0.136
     - 0.0136
   * - rest of sense_amp
     - column
     - 0.107
     - 0.0107
   * - replica bitline
     - timing
     - 0.107
     - 0.0107
   * - register clocks
     - io
     - 0.097
     - 0.0097
   * - write timer (wtimer, wdone)
     - timing
     - 0.082
     - 0.0082
   * - rest of trim_delay
     - timing
     - 0.073
     - 0.0073
   * - rest of write_driver
     - column
     - 0.044
     - 0.0044
   * - rest of output_driver
     - io
     - 0.043
     - 0.0043
   * - rest of replica (replica wordline, detector)
     - timing
     - 0.035
     - 0.0035
   * - rest of bitcell_array (cells)
     - array
     - 0.010
     - 0.0010
   * - total
     -
     - 7.157
     - 0.7157

The table below compares this run with the line table of the design review (finding N1), which
took C times the measured swing in the calibrated slice run of the same circuit and holds the
controller's buffers (0.06 pC) in its total of 7.20 pC. The lines above 0.3 pC agree within 5%.

.. list-table::
   :header-rows: 1

   * - Line
     - Meters (pC per cycle)
     - Review (pC per cycle)
     - Difference (%)
   * - wordlines
     - 0.918
     - 0.96
     - -4
   * - bitline restore
     - 0.797
     - 0.81
     - -2
   * - pre_b
     - 0.679
     - 0.67
     - +1
   * - predecode lines
     - 0.621
     - 0.64
     - -3
   * - wl_enable_b
     - 0.458
     - 0.44
     - +4
   * - write selects
     - 0.395
     - 0.41
     - -4
   * - pd_enable
     - 0.373
     - 0.39
     - -4
   * - wle_local
     - 0.349
     - 0.34
     - +3
   * - write_pulse
     - 0.272
     - 0.27
     - +1
   * - wl_b
     - 0.149
     - 0.17
     - -12
   * - write select gates and wenable
     - 0.136
     - 0.17
     - -20
   * - read selects
     - 0.153
     - 0.15
     - +2
   * - local SAE
     - 0.142
     - 0.13
     - +9
   * - write timer
     - 0.082
     - 0.13
     - -37
   * - register clocks
     - 0.097
     - 0.12
     - -19
   * - global SAE
     - 0.144
     - 0.12
     - +20
   * - replica bitline
     - 0.107
     - 0.11
     - -3
   * - total
     - 7.157
     - 7.20
     - -1

The smaller lines differ by up to 20%, the write timer aside. A meter takes a line's charge at its driver's supply
terminals, with the driver's crowbar current and the charge its own drains and gates take from
the supply, while the review multiplied an estimate of each line's capacitance by its swing, so
this run cannot split the difference line by line. The write timer here holds the timer node and
wdone only; its stages w5 and w5_b (0.029 pC) fall under the rest of timing_control, and with
them the timer is 0.111 pC.

The deck delays the pins that the controller drives by the controller's bridge delays (250 ps).
The run of ``make line-charge`` at commit f3d1164, with those pins switching at the falling
clock edge itself, gave 7.561 pC. There, read and write changed while pd_enable was still high,
so the write or read selects pulsed in every cycle that followed an access of the other kind
(0.96 pC more column charge in each write after a read, 0.43 pC in each read after a write).
Through the controller the pins move only after pd_enable has fallen.

2. Against the limit
====================

Before the changes of section 3 the slice drew 0.720 mA at tt in the sign-off run against
0.6 mA, and against a goal of 0.55 mA. The run of section 1 has no controller, so it lacks the controller's
output buffers. Its block groups are listed in the table below beside those of the slice bench
run by ``signoff sim signoff/figtide.toml slice --corner tt`` at commit 969e91d, which gives the
figures of the README results table.

.. list-table::
   :header-rows: 1

   * - Group
     - Line run, meters (mA)
     - Line run, supply (mA)
     - Slice bench (mA)
   * - array
     - 0.0649
     - 0.0649
     - 0.0645
   * - decoder
     - 0.2185
     - 0.2185
     - 0.2183
   * - timing
     - 0.2732
     - 0.2732
     - 0.2731
   * - column
     - 0.1161
     - 0.1161
     - 0.1148
   * - io
     - 0.0431
     - 0.0431
     - 0.0430
   * - controller buffers
     -
     -
     - 0.0061
   * - total
     - 0.7157
     - 0.7157
     - 0.7198

Without the controller's buffers the two runs agree within 0.3%. The lines that cross the full
macro width (pre_b, pd_enable, wl_enable_b, write_pulse, the wordlines and the selects) carry
3.25 pC of the 7.16 pC. The attempts are recorded in the supply note.

3. Charge after the circuit changes
===================================

The table below gives the same run, ``make line-charge``, on the circuit of commit 5cb6740 (tt,
schematic blocks with the extracted array), beside the table of section 1. The meters close on
every block supply to better than 0.01%. Without the controller's buffers the run gives 0.6055 mA,
and the slice bench at the same commit 0.6102 mA with them (0.6041 mA without). The calibrated
slice reads at code 5, as this run does.

.. list-table::
   :header-rows: 1

   * - Line
     - Before (pC per cycle)
     - After (pC per cycle)
   * - bitline restore (bitlines, sense nodes, write buses)
     - 0.797
     - 0.855
   * - wordlines
     - 0.918
     - 0.826
   * - pre_b
     - 0.679
     - 0.735
   * - write selects
     - 0.395
     - 0.395
   * - wl_enable_b across the rows, now wle_local and its group gate
     - 0.458 + 0.349
     - 0.357
   * - stop_b, the stop line across the rows
     - in the rest
     - 0.262
   * - wl_enable_b inside the sense timing
     -
     - 0.072
   * - predecode lines
     - 0.621
     - 0.324
   * - pd_enable
     - 0.373
     - 0.199
   * - write_pulse
     - 0.272
     - removed
   * - rest of input_register (with data_write and its flop)
     - 0.291
     - 0.357
   * - rest of timing_control
     - 0.367
     - 0.202
   * - read selects
     - 0.153
     - 0.153
   * - local SAE
     - 0.142
     - 0.148
   * - replica (bitline, precharge stack, wordline, detector)
     - 0.142
     - 0.147
   * - global SAE
     - 0.144
     - 0.143
   * - rest of row_decoder
     - 0.149
     - 0.136
   * - wl_b
     - 0.149
     - 0.127
   * - rest of column_mux
     - 0.167
     - 0.122
   * - register clocks
     - 0.097
     - 0.103
   * - rest of sense_amp
     - 0.107
     - 0.100
   * - rest of trim_delay
     - 0.073
     - 0.082
   * - write select gates and wenable
     - 0.136
     - 0.064
   * - rest of write_driver
     - 0.044
     - 0.060
   * - rest of output_driver
     - 0.043
     - 0.043
   * - write timer (wtimer, wdone)
     - 0.082
     - 0.033
   * - rest of bitcell_array
     - 0.010
     - 0.010
   * - total
     - 7.157
     - 6.055

The lines across the rows fell most: the predecode lines and pd_enable by half, and the
wordline enable by more than half, where one group gate on the stop line now stands for eight
local inverters. The wordlines lost the 31% excess of their lumped gates. write_pulse is gone,
and the timer runs only in writes. pre_b rose by 0.06 pC with the write drivers' and the read
release's gates on it, and the bitlines by the same, because the split after calibration at tt
is 172 mV against 157 before. The registers carry data_write, which switches where writes begin
and end. The slice is at 0.610 mA, over the limit (supply note, section 8).

4. Macro charge per read and per write
======================================

The slice holds every line that crosses the macro at its full load, but only 16 of the 256
columns, 2 of the 32 bits and one of the four local SAE lines. The per-read and per-write charge
of each line below was taken from the meters of the run of section 3 (cycle by cycle over the 16
reads and 16 writes of the pattern, with a scratch reading of that run's meter file that is not
kept) and scaled to the macro as each line's source says. The macro's other seven row groups add
nothing, because each group's local enable follows the stop line only while its group is
selected; before that gating they would have added 7 times 0.357 pC, 2.5 pC, to every access.
The controller's output buffers of the slice bench are not part of the macro and are left out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Line
     - Read (pC)
     - Write (pC)
     - Source
   * - lines at their full macro load (wordline, pre_b, predecode, stop_b, enables, selects,
       global SAE, replica, timing, registers but the data flops)
     - 4.47
     - 5.20
     - slice, counted once
   * - bitlines, sense nodes and write buses of 256 columns
     - 8.30
     - 19.06
     - slice's 16 columns times 16
   * - sense amplifiers of 32 bits
     - 1.92
     - 1.26
     - slice's 2 bits times 16
   * - write drivers of 32 bits
     - 0.06
     - 1.87
     - slice's 2 bits times 16
   * - Q drivers of 32 bits into 20 fF
     - 0.91
     - 0.46
     - slice's 2 bits and RDY times 16
   * - four local SAE lines
     - 1.04
     - 0.15
     - slice's one line times 4
   * - data registers of 32 bits
     - 0.11
     - 0.36
     - slice's 2 data flops times 16
   * - total
     - 16.8
     - 28.4
     - at 100 MHz, 1.68 mA reading and 2.84 mA writing

A write costs more than a read in the macro, because every written column swings a bitline to
ground and every half-selected column of the row falls for as long as the write wordline is on.
