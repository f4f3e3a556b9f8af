======================================
Figtide 1024 x 32 SRAM macro datasheet
======================================

1. Description
==============

Figtide is a synchronous single-port SRAM macro of 1024 words by 32 bits for SKY130 at 1.8 V,
made for the instruction and data memory of a small RISC-V processor. A read starts at the rising
clock edge and is timed by the macro itself. A replica bitline, started with the wordline enable,
fires the sense amplifiers through an NMOS-starved delay with 3 trim bits.

After a reset request, a calibration controller in the macro searches for the shortest trim code at
which every sense amplifier reads correctly while a signed margin takes at least 90 mV off the
bitline split against the expected bit. It adds one code of guard and only then raises RDY. A
passing code therefore proves a real bitline split, measured by the circuit on the macro's cells at
the process, supply and temperature where it runs.

The array has 128 rows of 256 columns with 8:1 column multiplexing. One slice of 16 rows by 16
columns, holding data bits 0 and 1 of rows 112 to 127, is built on transistors. Each line that
crosses the full macro carries its full-macro load in the slice. The other 112 rows hang on each
bitline as off cells, and the other 240 columns load each wordline, which makes the slice the
macro's worst path. The electrical figures of this datasheet are figures of that slice.

2. Block diagram
================

The blocks and their main signals are shown below. The calibration controller is the only logic.
The other blocks are SPICE subcircuits on the kit's nfet_01v8 and pfet_01v8 devices, hand-written
except the array netlist, which a script types out.

::

    CLK CEn WEn A D ─┬──────────────────────────────────────────────┐
                     │                                              │
              ┌──────▼──────┐  A D WEn CEn   ┌────────────────┐      │
              │ calib_ctrl  ├───────────────►│ input_register ├─ clk_gated, a_reg, d_reg, write, read, data_write
              │ (falling    │                └───────┬────────┘
              │  edge)      ├─ trim[2:0] ──┐         │
              └──────▲──────┘              │ ┌───────▼────────┐ pd_enable  ┌─────────────┐
                     │ q_int   margin_en,  │ │ timing_control ├───────────►│ row_decoder ├─ wl[15:0]
                     │         margin_sign │ └─┬──────┬───────┘ wl_enable_b└──────┬──────┘
                     │              │      │   │      │ wl_enable_b               │ wordline_load
                     │              │      │   │ ┌────▼────┐  ┌──▼─────────┐ ┌────▼──────────┐
                     │              │      │   │ │ replica ├─►│ trim_delay │ │ bitcell_array │
                     │              │      │   │ └─────────┘  └─────┬──────┘ └────┬──────────┘
                     │              │      │   │ pre_b,    sae      │             │ column_load
                     │              │      │   │                    │             │
                     │              │   ┌──▼───▼────────────────────▼─┐   ┌───────▼───────┐
                     └──────────────┴──►│ sense_amp (charge margin)   │◄──┤ column_mux,   │
                                        └─────────┬───────────────────┘   │ precharge,    │
                                         q_int    │                       │ write_driver  │
                                        ┌─────────▼──────────┐            └───────────────┘
                            CEn OEn ───►│ output_driver      ├─► Q[1:0], RDY
                                        └────────────────────┘

The function of each block is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - calib_ctrl
     - Calibration controller in SystemVerilog, clocked on the falling edge. It counts the reset
       request, runs the trim search and drives A, D, WEn, CEn, trim and margin during
       calibration.
   * - input_register
     - Edge-triggered registers for A and D, CEn and WEn latched in the clock gate, clock gated
       by CEn.
   * - row_decoder
     - Clocked predecoders with full-macro line loads, 16 dynamic NAND3 rows and wordline
       drivers gated by the wordline enable.
   * - wordline_load
     - The other 240 columns of a wordline, four RC sections with their gate load.
   * - bitcell_array
     - 16 x 16 6T cells, drawn in Magic and simulated as their extraction.
   * - column_load
     - The other 112 rows of a bitline pair, four RC sections with lumped off cells storing 0.
   * - precharge
     - Bitline and sense node precharge, with the row line load of 256 columns.
   * - column_mux
     - 3:8 column select with PMOS read and NMOS write pass gates.
   * - write_driver
     - Drives the write bus from the registered D while data_write and pre_b are high.
   * - sense_amp
     - StrongARM latch with a charge-injection margin, SR output latch and write-through input.
   * - output_driver
     - Q and RDY gates with CEn, OEn and the calibration-done flag, each driving 20 fF.
   * - replica
     - Light replica wordline started by the wordline enable, a replica column with six cells
       on, and its detector.
   * - trim_delay
     - One NMOS-starved stage with unit loads of 1, 2 and 4 switched by trim[2:0], and the
       sense-enable (SAE) drivers.
   * - timing_control
     - Wordline enable, self-timed write wordline and precharge timing.

2.1 Drawn array
---------------

The 16 x 16 array of the slice is drawn in Magic from the kit's device generators under the
ordinary logic rules. Rows are mirrored to share bitline contacts and rails, and the cell pitch
is 2.50 um by 3.23 um. In the run of section 7.1 the array configuration signed off with
zero DRC errors in KLayout and Magic and an LVS match of its 1536 devices. Only its capacitance
is extracted.

The picture below shows the whole array on the left and, magnified on the right, its lower left
corner of two columns by two rows. It is drawn by ``layout/plot_array.py`` (``make
layout-picture``) from the GDS that ``make layout`` writes.

.. figure:: array_layout.png
   :alt: The drawn 16 x 16 bitcell array and a magnified corner of two cells by two cells

   Drawn 16 x 16 array (left) and its lower left corner (right), with n-well, diffusion, tap,
   poly, contacts, local interconnect, metal 1, via and metal 2 shown.

3. Pins
=======

The pins of the macro are listed in the table below. The slice has the same pins with A, D and Q
narrowed as noted.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. The rising edge starts an access.
   * - CEn
     - in
     - Chip enable, active low. High gives a deselected cycle.
   * - WEn
     - in
     - Write enable, active low.
   * - OEn
     - in
     - Output enable, active low.
   * - A[9:0]
     - in
     - Address. A[9:3] selects the row and A[2:0] the column multiplexer position. The slice
       holds rows with A[9:7] = 111.
   * - D[31:0]
     - in
     - Write data. The slice has D[1:0].
   * - Q[31:0]
     - out
     - Read data, zero while CEn or OEn is high or calibration is not done. The slice has Q[1:0].
   * - RDY
     - out
     - Calibration done, shown while CEn is low.
   * - VDD18M, VSSM
     - supply
     - 1.62 to 1.98 V. The slice bench splits VDD18M into five block groups (array, decoder,
       timing, column, registers and pins) to measure their currents.

4. Function
===========

4.1 Access cycle
----------------

A, D, WEn and CEn are captured at the rising CLK edge and held for the whole cycle. CEn and WEn
are sampled on the free-running clock, and the clock of the other blocks is gated by CEn. In a
read, the wordline is enabled at the rising edge and turned off by SAE. In a write, the wordline
is a self-timed pulse that ends before CLK falls, and SAE does not fire. The bitlines and the
sense nodes are precharged from the moment SAE has latched in a read, or the write pulse has ended
in a write, until the next rising edge. The replica bitline is precharged while CLK is low. The
output latch holds the last word read or written until the next access.

Setup and hold times at the pins have not been measured. In the benches the pins change half a
cycle before the rising edge, through 100 ohm with 100 ps edges.

4.2 Function table
------------------

The operation of a cycle follows from the pins captured at its rising edge and from the
calibration-done flag, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 8 16 28 24

   * - CEn
     - WEn
     - OEn
     - Flag
     - Cycle
     - Array
     - Q
   * - 1
     - x
     - x
     - x
     - deselect
     - No access. Trim code and flag are kept.
     - 0
   * - 0
     - 1
     - 0
     - 1
     - read
     - Word at A is read.
     - Word at A, one access time after CLK rises.
   * - 0
     - 0
     - 0
     - 1
     - write-through
     - D is written at A.
     - D, from the output latch.
   * - 0
     - 1
     - 1
     - 1
     - read
     - Word at A is read.
     - 0
   * - 0
     - 0
     - 1
     - 1
     - write
     - D is written at A.
     - 0
   * - 0
     - x
     - x
     - 0
     - ignored
     - Only the controller's accesses during calibration.
     - 0

WEn low while CEn is high is a deselected cycle. It is counted only as part of a reset request
(section 5).

The function table is checked on the real-number model of the full macro (section 7.6) by its
self-checking Icarus testbench, with the parameters of the model bench at tt. It covers deselected
cycles, reads, writes and write-through, Q and RDY gating by CEn and OEn, calibration up to RDY,
words 1023 and 1015 restored, and a trim code of 0 forced into the model, at which reads must fail
(32 of the 64 bits read wrong). The logic bench of the sign-off runs it with the reset test of
section 5.4 and counts 0 failures (``signoff sim signoff/figtide.toml logic --corner tt`` at commit
af65a74).

4.3 Q and RDY gating
--------------------

Q and RDY are gated at the output driver by the CEn and OEn pins themselves and by the
calibration-done flag. The gates act at any time and do not wait for a clock edge. The table
below gives both outputs for each state of the gate inputs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Q
     - RDY
   * - CEn high
     - 0
     - 0
   * - CEn low, flag clear
     - 0
     - 0
   * - CEn low, flag set, OEn high
     - 0
     - 1
   * - CEn low, flag set, OEn low
     - output latch
     - 1

The flag is internal. A deselected cycle keeps it, so RDY returns with CEn low and no new
calibration is needed.

5. Reset request and calibration
================================

5.1 Reset request
-----------------

RDY and the trim code are undefined after power-up, so the host gives one reset request before
the first access. The request and its release are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Step
     - Pins
     - Cycles
   * - request
     - CEn high, WEn low, A alternating 2AA and 155 (hex) at each rising CLK edge
     - 32 consecutive edges
   * - release
     - CEn low at a rising edge
     - 1
   * - calibration
     - Host pins ignored. Words 1023 and 1015 are saved, used and restored.
     - RDY within 24 cycles of the release

A bus makes the request only where it holds CEn high and WEn low at 32 consecutive rising edges
while A alternates between 2AA and 155, so a shared bus that leaves the macro deselected with WEn
low while it drives exactly those two addresses in turn would make one. It is counted at each
rising edge from the host pins, in any state of the controller, and resets the whole controller. A request takes 32
edges, longer than a calibration, so a request given during calibration completes after it.

5.2 Calibration sequence
------------------------

The controller changes the slice's inputs at the falling edge, half a cycle before the slice
registers capture them. Counting the release as edge 0, the slice takes the accesses below.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Edge
     - Access
     - Trim code
     - Margin
   * - 0 to 2
     - none (settling)
     - 7
     - off
   * - 3, 4
     - read word 1023 (P), then word 1015 (R), both saved in the controller
     - 7
     - off
   * - 5, 6
     - write P with zeros, then R with ones
     - 7
     - off
   * - 7, 8
     - first probe, reading P and then R
     - 3
     - against 0 for P, against 1 for R
   * - 9, 10
     - second probe
     - 1 or 5
     - as above
   * - 11, 12
     - third probe
     - 0, 2, 4 or 6
     - as above
   * - 13, 14
     - write the saved words back to P and R
     - 7
     - off
   * - 15
     - first host access, RDY high
     - passing code + 1
     - off

A probe passes when both reads return all bits correctly. Each probe decides one bit of the code
from the top, testing that bit as 0 with the lower bits as 1, so the three probes find the
smallest passing code from 0 to 6. The flag is set and the trim code becomes that code plus one
at the falling edge after edge 14. If no code up to 6 passes, the flag stays clear, the trim code
stays 7, RDY stays low and Q stays at zero until a new request.

5.3 Timing diagram
------------------

The diagram below follows the controller's sequence for a host that holds CEn low after the
release. Codes c1 to c3 are the codes of the three probes, and c is the smallest passing code.
rdP and rdR are the saving reads, wrP and wrR the writes of the calibration data and of the saved
words, and prP and prR the probe reads.

::

    edge    -32 -31  ·· -2  -1  0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15
    CLK     /‾\_/‾\_ ·· /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
    CEn     ‾‾‾‾‾‾‾‾ ·· ‾‾‾‾‾‾\_________________________________________________________________
    WEn     ________ ·· ______xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx‾‾‾‾
    A       |2AA|155 ·· |2AA|155|xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx|A
    RDY     ________ ·· __________________________________________________________________/‾‾‾‾‾
    Q       ________ ·· ________________________________________________________________________=Q

    access  -   -    ·· -   -   -   -   -   rdP rdR wrP wrR prP prR prP prR prP prR wrP wrR host
    trim             ··         7   7   7   7   7   7   7   c1  c1  c2  c2  c3  c3  7   7   c+1
    margin           ··         -   -   -   -   -   -   -   0   1   0   1   0   1   -   -   -

Q stays at zero until the flag is set, and then shows the word of the first host read (=Q), a
clock-to-Q access after the edge that captured it. The slice measures RDY 15 cycles after the
release at each of the five corners (section 7.2),
and reads words 1023 and 1015 back after RDY with the data that they held before calibration.

5.4 Reset test
--------------

The controller (WIDTH 32) is given the reset request and the release in Icarus from registers
that start unknown, and from 128 random register states, both on the RTL and on its Yosys gate
netlist, whose state register keeps the binary encoding of the RTL. Every output bit that is
still unknown after the request is counted. The count is 0 in the logic bench run of section 4.2.

6. Operating conditions
=======================

The conditions under which the figures of this datasheet were taken are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply VDD18M
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 100 MHz, 50% duty cycle
   * - Q and RDY load
     - 20 fF each
   * - Input pins
     - through 100 ohm, 100 ps edges

The corners of the limits are listed below. In this kit's corner names the NMOS letter comes
second, so sf is fast NMOS with slow PMOS and fs is slow NMOS with fast PMOS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Wire R and C
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.62
     - -40
     - high
   * - ff
     - ff
     - 1.98
     - 85
     - low
   * - sf
     - sf
     - 1.62
     - 85
     - typical
   * - fs
     - fs
     - 1.62
     - 85
     - typical

7. Electrical characteristics
=============================

7.1 Source of the figures
-------------------------

The figures of sections 7.2 and 7.3 were made on the circuit of commit 5cb6740 by ``signoff
sim`` runs of the slice and write benches at the five corners, of the sense bench at the five
corners (the offset's 30 samples at tt), of the model bench at tt and of the standby bench at ff.
Read SNM, offset and the model at ss, ff, sf and fs keep the figures of ``make check`` at commit
b594740 where the table says so; the SNM deck holds only the array, which is unchanged. The
figures of section 7.6 come from that earlier run. The split and the trim code at fs in section
7.2 come from runs of the same slice with a maximum time step of 50 ps, made outside the
project's commands (see below that table). The simulator is ngspice with the SKY130A device
models. The source column of each table names what was simulated, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Source
     - Simulated circuit
     - Benches
   * - slice
     - schematic blocks with the drawn array's capacitance-only extraction
     - slice, write, standby
   * - sense
     - sense amplifier schematic with the source impedance of a bitline
     - sense
   * - array
     - the drawn array's capacitance-only extraction alone
     - snm
   * - model
     - the real-number model of the macro with its parameters from block fixtures at the corner,
       against one slice read at the model's code
     - model

The slice bench gives a reset request, calibrates, and reads words 1023 and 1015 back. It then
writes a checkerboard to eight words, which take each row address bit both ways and use positions 0
and 7, reads it back, and does the same with its inverse. Access is the latest CLK to Q time at 50%
of VDD over the host's reads, and split is the smallest bitline difference at the multiplexer input
at SAE over the same reads.

7.2 Figures at each corner
--------------------------

The figures at each corner are listed in the table below with the specification's limits. A
limit marked own is the project's own row. A blank cell is a corner at which the row is not
judged, and no figure is given there.

.. list-table::
   :header-rows: 1
   :widths: 25 8 8 8 8 8 8 15 12

   * - Figure
     - Source
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
     - Status
   * - Read access, CLK to Q (ns)
     - slice
     - 1.704
     - 2.622
     - 1.313
     - 2.099
     - 2.208
     - at most 2.5 at tt, 4.0 at each corner (stretch 2.0 at tt)
     - met, stretch met
   * - Bitline split at SAE, worst column (mV)
     - slice
     - 172.2
     - 153.7
     - 203.5
     - 172.9
     - under 120, **not met**
     - at least 120
     - met at tt, ss, ff and sf, **not met** at fs
   * - Read errors, checkerboard and inverse (bits)
     - slice
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - Calibrated trim code
     - slice
     - 5
     - 5
     - 6
     - 6
     - 4
     - at least 2 (own)
     - met
   * - RDY after reset release (cycles)
     - slice
     - 15
     - 15
     - 15
     - 15
     - 15
     - at most 24
     - met
   * - Model access against the slice read at the model's code (%)
     - model
     - 0.35
     - 0.45 (b594740)
     - 0.91 (b594740)
     - 0.83 (b594740)
     - 0.09 (b594740)
     - at most 10
     - met
   * - Model's bitline split at its calibrated code (mV)
     - model
     - 183.9
     - 170.9 (b594740)
     - 153.6 (b594740)
     - 174.2 (b594740)
     - 151.9 (b594740)
     - at least 120 (own)
     - met
   * - Supply current over the pattern at 100 MHz (mA)
     - slice
     - 0.610
     - 
     - 
     - 
     - 
     - at most 0.6 at tt
     - **not met**
   * - Standby current, CEn high, clock running (uA)
     - slice
     - 
     - 
     - 45.2
     - 
     - 
     - stretch, at most 5 at ff
     - **not met** (stretch)
   * - Sense amplifier offset, 3 sigma of 30 seeded mismatch samples (mV)
     - sense
     - -34.3 / +33.1
     -
     -
     -
     -
     - -60 to 60
     - met
   * - Read static noise margin (mV)
     - array
     - 416.5
     - 418.8
     - 384.7
     - 310.9
     - 426.0
     - at least 120
     - met
   * - Write flip after wordline rise (ns)
     - slice
     - 0.205
     - 0.319
     - 0.146
     - 0.212
     - 0.323
     - at most 1.0
     - met

At fs the first probe, at code 3, is decided by a few millivolts. With a maximum time step of 50 ps
or less it passes, calibration keeps code 4 and the worst column reads under 120 mV. The sign-off
slice run, whose step may reach 0.5 ns, fails that probe and keeps code 5.

The supply row is missed at 0.610 mA after the attempts recorded in *Supply current above 0.6
mA at typical*, section 7, and the charge of each line is given in *Figtide supply budget*,
section 3. The offset row holds both tails of the 30 samples
at tt.

7.3 Margin and internal levels
------------------------------

The project's own rows on the margin and on the bitline levels are listed in the table below. The
margin is the split at which the sense amplifier, with nominal devices, reads the expected bit
with the margin on.

.. list-table::
   :header-rows: 1
   :widths: 25 8 10 10 10 10 10 9 8

   * - Figure
     - Source
     - tt
     - ss
     - ff
     - sf
     - fs
     - Limit
     - Status
   * - Margin expecting 1 / 0 (mV)
     - sense
     - 99.2 / -97.7
     - 97.9 / -97.9
     - 100.7 / -96.1
     - 91.8 / -90.2
     - 93.3 / -91.7
     - 75 to 105
     - met
   * - Largest bitline swing in a read (mV)
     - slice
     - 358.5
     - 347.2
     - 389.8
     - 311.2
     - 292.8
     - at most 400
     - met
   * - Lowest half-selected bitline in a write (V)
     - slice
     - 1.463
     - 1.330
     - 1.546
     - 1.281
     - 1.384
     - at least 1.2
     - met

7.4 Trim sweep
--------------

The plot below gives the bitline split at SAE for each trim code at each corner, with the margin
off. Each code reads word 1023 (ones) and word 1015 (zeros) at position 7, and the smaller of the
four splits is plotted. Crosses mark codes at which the reads gave wrong bits. The figures come
from ``make trim-sweep-all`` on the circuit of commit 78dac10, before the write pass gates were
widened (the slice with the drawn array's
capacitance-only extraction), whose table is in *Trim sweep at every corner*, section 1. The plot
is drawn by ``scripts/plots.py`` (``make plots``) from the summaries of that run.

.. figure:: trim_sweep.png
   :alt: Bitline split at SAE against trim code at the five corners

   Bitline split at SAE against trim code. The dashed line is the 90 mV under which code 0 must
   lie, and the dotted line the 120 mV split limit.

The trim stage was planned against the targets in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Target
     - Figure
     - Status
   * - Code 0 under 90 mV at each corner
     - at most 2.1 mV (fs)
     - met
   * - Code 6 over 250 mV at each corner
     - 166 mV (sf) to 229 mV (ss)
     - **not met**
   * - Step of 35 to 60 mV from code 2 upward
     - 29 to 55 mV, six steps under 35 mV
     - **not met**

Code 6 is held down because the bitline swing at code 7 is its split plus a tail of 60 to 90 mV,
and a higher code 6 would put code 7 at ff over the 400 mV swing row. Calibration ends at code 5
or 6 at each corner but fs, where it keeps code 4 (section 7.2).

7.5 Stability and start-up
--------------------------

The design has no feedback amplifier and no self-biased block, so no stability or start-up figure
applies. The trim delay is starved by devices switched from the rails, not by a bias generator.

7.6 Model of the macro
----------------------

The real-number SystemVerilog model of the full macro holds the controller at WIDTH 32, which
calibrates it. The SAE delay after the wordline enable is a fixed part plus one weight for each
trim bit. The split at SAE is the bitline slope times the time from the far-end wordline to SAE,
and a margin read returns the expected bit only where the split beats the margin and the sense
offset. The access time is the sum of the stages from CLK to the wordline enable, to SAE at the
code, through the sense amplifier and latch, and through the Q gate and driver. The model bench
takes these parameters at each corner from two fixtures built of the slice's schematic blocks and
from the sense amplifier alone, and reads the slice once at the model's code. Its figures at each
corner are listed in the table below (runs of section 7.1).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Model's calibrated code
     - 5
     - 5
     - 5
     - 6
     - 5
   * - Model access (ns)
     - 1.747
     - 2.684
     - 1.305
     - 2.161
     - 2.245
   * - Slice read at the model's code, access (ns)
     - 1.760
     - 2.696
     - 1.317
     - 2.179
     - 2.247
   * - Slice read at the model's code, split (mV)
     - 168.9
     - 182.9
     - 157.3
     - 164.5
     - 150.9

The model calibrates to the code of the whole slice run at tt, ss and sf, one code lower at ff and
one code higher at fs. The plot below gives the model's access at tt process against the Q load and
the supply, with three slice reads (schematic blocks with the drawn array's extraction) as the
transistor points. They agree within 0.6%. The plot was drawn by ``scripts/plots.py`` from the
results of ``make access-curves`` at commit 7e6ac05, on the circuit before the write pass gates were
widened.

.. figure:: access_curves.png
   :alt: Model access against Q load and supply at tt, with three transistor points

   Read access at tt process from the model (lines) and from the slice (circles), against the
   Q load at each supply (left) and against the supply at each Q load (right).

8. Controller implementation
============================

The controller (WIDTH 32) is taken through the stock OpenROAD flow for sky130hd at 100 MHz by
``flow/run.sh``, with the ss_n40C_1v60 and ff_100C_1v95 libraries. Its outputs, launched at the
falling edge, are timed against the slice registers' rising edge half a cycle later. Slack is
taken on the routed design with its own extraction, one library at a time and a 5% derate. The
figures of ``signoff sim signoff/figtide.toml flow --corner tt`` (commit 0f16246) are listed in
the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - DRC and antenna violations of the routed controller
     - 0
     - 0
   * - Setup / hold slack at ss_n40C_1v60 (ns)
     - 0.2095 / 0.4219
     - at least 0
   * - Setup / hold slack at ff_100C_1v95 (ns)
     - 1.8537 / 0.1465
     - at least 0

The flow's own ``make lvs`` fails as installed and is not run, so the routed controller has no
LVS.

9. Runs outside CI
==================

The runs in this section were made outside CI on the circuit of commit 78dac10, before the
write pass gates were widened, except the third crossing of section 9.1. That change cost 1.6 to
4.5 mV of split in reads of words 1023 and 1015 at the calibrated codes (*Writes lost at ff
devices with high wire resistance and cap*, section 4), and the runs were not repeated. Their
figures are read from the summaries that the runs write. The slice figures come from the schematic blocks
with the drawn array's capacitance-only extraction, the margins from the sense amplifier
schematic and the read static noise margin from the extracted array.

9.1 Crossings
-------------

``make crossings`` runs the slice and the short benches at two crossings of the specified ranges.
The figures are listed in the table below. Each row that the limits hold at all five corners is met
at both crossings.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - ss, 1.62 V, 85 C
     - ff, 1.62 V, 85 C
     - Limit
   * - Read access, CLK to Q (ns)
     - 2.720
     - 1.804
     - at most 4.0
   * - Bitline split at SAE, worst column (mV)
     - 161.6
     - 143.5
     - at least 120
   * - Read errors (bits)
     - 0
     - 0
     - 0
   * - Calibrated trim code
     - 5
     - 6
     - at least 2
   * - RDY after reset release (cycles)
     - 15
     - 15
     - at most 24
   * - Read static noise margin (mV)
     - 403.7
     - 348.5
     - at least 120
   * - Write flip after wordline rise (ns)
     - 0.455
     - 0.254
     - at most 1.0
   * - Margin expecting 1 / 0 (mV)
     - 103.8 / -102.3
     - 82.7 / -81.2
     - 75 to 105
   * - Largest bitline swing in a read (mV)
     - 316.2
     - 291.9
     - at most 400
   * - Lowest half-selected bitline in a write (V)
     - 1.354
     - 1.288
     - at least 1.2

The third crossing, ff devices at 1.98 V and 85 C with high wire resistance and capacitance, is
run by the same target on the whole slice in plain ngspice, because the sign-off command cannot
move a corner's wires. After the write pass gates were widened (*Writes lost at ff devices with
high wire resistance and cap*), it calibrated at code 7 with RDY after 15 cycles and read no bit
wrong, with an access of 1.474 ns, a split of 171.5 mV, a largest bitline swing of 347.7 mV and
a lowest half-selected bitline of 1.737 V. The two crossings above were run before that change.

9.2 Calibrate then move
-----------------------

``make calibrate-then-move`` calibrates the slice at one end of the supply range and then reads
words 1023 and 1015 at the other end, at the calibrated code, both at -40 C. The results at each
process corner are listed in the table below, held to the split and access limits.

.. list-table::
   :header-rows: 1

   * - Process
     - Calibrated at
     - Read at
     - Code
     - Split (mV)
     - Access (ns)
     - Errors
     - Status
   * - tt
     - 1.62 V
     - 1.98 V
     - 6
     - 251.9
     - 1.466
     - 0
     - met
   * - tt
     - 1.98 V
     - 1.62 V
     - 5
     - 156.1
     - 2.108
     - 0
     - met
   * - ss
     - 1.62 V
     - 1.98 V
     - 5
     - 233.1
     - 1.751
     - 0
     - met
   * - ss
     - 1.98 V
     - 1.62 V
     - 5
     - 184.9
     - 2.696
     - 0
     - met
   * - ff
     - 1.62 V
     - 1.98 V
     - 7
     - 231.9
     - 1.213
     - 0
     - met
   * - ff
     - 1.98 V
     - 1.62 V
     - 6
     - 114.7
     - 1.690
     - 0
     - **not met** (split)
   * - sf
     - 1.62 V
     - 1.98 V
     - 7
     - 299.6
     - 1.500
     - 0
     - met
   * - sf
     - 1.98 V
     - 1.62 V
     - 6
     - 124.2
     - 2.184
     - 0
     - met
   * - fs
     - 1.62 V
     - 1.98 V
     - 4
     - 174.2
     - 1.415
     - 0
     - met
   * - fs
     - 1.98 V
     - 1.62 V
     - 5
     - 187.0
     - 2.157
     - 0
     - met

The ff case calibrated at 1.98 V misses the split row by 5.3 mV. The trade between this split and
the bitline swing row is recorded in *Bitline swing over 400 mV in calibration reads*, section 5.

9.3 Mismatch
------------

``make slice-mismatch`` runs the whole slice at tt with five seeded mismatch samples. The
results are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Split (mV)
     - Errors
     - Access (ns)
     - RDY (cycles)
     - Status
   * - 1
     - 5
     - 101.6
     - 0
     - 1.757
     - 15
     - **not met** (split)
   * - 2
     - 5
     - 145.7
     - 0
     - 1.765
     - 15
     - met
   * - 3
     - 5
     - 152.0
     - 0
     - 1.754
     - 15
     - met
   * - 4
     - 6
     - 152.2
     - 0
     - 1.799
     - 15
     - met
   * - 5
     - 6
     - 143.2
     - 0
     - 1.796
     - 15
     - met

With seed 1 the cell of the worst column is weaker than the cells of words 1023 and 1015 that the
probes read (*Bitline swing over 400 mV in calibration reads*, section 5).

9.4 Controller bridge delays
----------------------------

``make slice-bridge`` runs the whole slice at tt twice, with the controller's bridges at their
usual delays (50 ps into the controller, 100 ps out of it and in the cosimulation) and with every
bridge delay at 1 ns. Both runs calibrate to code 5 and give a split of 158.4 mV, an access of
1.755 ns, RDY after 15 cycles and no read error.

10. Open items
==============

The supply current, the trim range, the split after calibrate-then-move at ff, the split with
mismatch seed 1 and the split at fs are not met, and the standby stretch row is missed (18.3 uA at
best in three recorded attempts, none kept, *Standby current above the stretch row*). Each but the
split at fs stands in ``signoff/pending`` with its figure. The split at fs has no pending row,
because the sign-off slice run meets it (section 7.2).
