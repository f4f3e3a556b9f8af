=====================================
Figtide design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before any design work by reviewers who had only the specification and
the plan, and once more later by reading the plan against the specification. The table below
keeps every finding with its failing case, its severity, the fix that was taken, and the test or
run that covers it. Where the covering part is not built yet, the pending row of
``signoff/pending`` that holds it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - After RDY the host writes word 1023 and idles one cycle with CEn high. With CEn as the
       reset, RDY fell, calibration restarted and later host accesses were dropped. A deselect
       during the search left words 1023 and 1015 holding the calibration data.
     - serious
     - A deselected cycle keeps the trim code and RDY. Reset is a keyed request (see S1 and S2).
       Calibration ignores the host pins, always completes and always restores P and R.
     - Controller testbench checks of 1 and 20 deselected cycles after RDY, a request during
       calibration and CEn pulses during calibration, each followed by reads of words 1023
       and 1015. The slice bench starts with the reset request.
   * - R2
     - Input latches open while CLK is low let the next write's data and position reach the
       wordline of the previous write. P ended as ones and calibration never finished.
     - serious
     - Edge-triggered input registers, a self-timed write pulse that ends before CLK falls,
       write driver and write gates active only inside the pulse, read wordline ended by SAE.
     - Write bench: back-to-back writes to two positions of two rows, with the half-selected
       words read back. Standby bench runs with WEn low.
   * - R3
     - The controller changed trim, margin and address at the edge on which the slice captured,
       so each probe ran with the previous probe's settings.
     - serious
     - The controller runs on the falling edge and changes every output there.
     - Slice bench with explicit bridge delays. ``make slice-bridge`` ran the slice at tt with
       1 ns bridge delays: code 5, split 158.4 mV and no error, as with the usual delays.
   * - R4
     - With the replica started after the array wordline, code 0 already gave 150 to 200 mV of
       split, so the search always returned code 0 and proved no margin.
     - serious
     - The replica path starts at wl_enable ahead of the wordline wire, with a light replica
       wordline and its cells near the driver. Local SAE drivers.
     - Trim sweep at all five corners, recorded in the trim sweep note. Code 0 gives under
       90 mV at every corner since the trim stage was redesigned (L4).
   * - R5
     - The supply budget did not close at realistic sizes (0.85 mA against 0.6 mA).
     - serious
     - Self-timed write pulse, read wordline off at SAE, light replica, no SAE in a write, and
       a line-by-line energy budget.
     - Supply row at tt, with the current of each block group printed beside it by the slice
       bench.
   * - R6
     - A symmetric cell started at its metastable point, so idle current was swamped and the
       first write passed at once.
     - serious
     - Every storage node starts from an initial condition opposing the first write and the
       calibration data.
     - The slice, write and standby benches print ``midrail_nodes``, the storage nodes between
       20% and 80% of VDD at the start and end of the window, held to zero by the project's own
       rows, and the sense bench by the own row ``sense_storage``. The SNM bench starts every
       other cell from the slice background and counts those at mid-rail at its operating point
       (own row ``snm_storage``).
   * - R7
     - The slow read-current floor was taken cold, where NMOS is faster than hot.
     - moderate
     - The floor is taken at sf, 85 C, and only NMOS-driven edges are starved.
     - The trim sweep at all five corners (fs is slow NMOS at 85 C) and the slice at the
       crossings ss 1.62 V 85 C and ff 1.62 V 85 C (``make crossings``, README).
   * - R8
     - The 50-cycle slice fitted 12 minutes only with lumped loads.
     - moderate
     - Lumped off cells and loads, no forced maximum step, only measured nodes saved.
     - CPU time of the slice bench at tt, recorded in the README.
   * - R9
     - The slow access column assumed 2.0 times typical where the kit's tables give up to 2.8.
     - moderate
     - The slow column is 2.4 times typical, and 1.5 ns at typical is a hard budget.
     - Access rows at every corner, at most 2.79 ns (ss) against 4.0 ns.
   * - S1
     - Two macros share A, D and WEn. After eight writes to macro B, macro A saw CEn high and
       WEn low at eight edges, took a reset request, and lost the host's next accesses while
       it recalibrated. A host leaving WEn low while deselected hit the same fault.
     - serious
     - The request is 32 consecutive edges with CEn high, WEn low and A alternating between
       2AA and 155 (hex), which bus traffic does not produce. WEn alone is ignored while CEn
       is high.
     - Controller testbench: 40 consecutive writes to a second controller sharing A, D and WEn,
       and 40 deselected cycles with WEn low, each without a reset.
   * - S2
     - A controller waking in a calibration state counted the request from the slice registers,
       which then held its own CEn, so the request was never seen and the search ran from
       random bounds.
     - serious
     - The request is counted in every state from host pins registered ahead of the
       multiplexer, and resets the whole controller. At 32 edges it outlasts any calibration.
     - Controller testbench from every state encoding (forced), and from all-unknown state,
       counting unknown outputs after the request.
   * - S3
     - A die calibrated at one supply and temperature and then moved to the other end of the
       range may read with less than the required split, since no bench reads at a condition
       other than the one it calibrated at.
     - serious
     - At each process corner the slice calibrates at one supply and temperature extreme and
       reads at the other, both ways, held to the split and access limits.
     - ``make calibrate-then-move``: nine of ten cases met; ff calibrated at 1.98 V and read at
       1.62 V gives 114.7 mV, pending (README).
   * - S4
     - After calibration the host raises CEn and OEn. The pin table of the request asks for
       RDY low while CEn is high, but RDY stayed high.
     - moderate
     - The calibration-done flag stays internal and gates Q. The RDY pin is that flag with CEn
       low, gated at the output driver.
     - The slice bench times RDY with CEn held low after the release, and the project's row
       ``rdy_deselected`` holds RDY low in the deselected cycle after the pattern. The
       controller testbench checks the flag.

2. Findings on the first landing
================================

The first whole slice was read as a designer reads it, from its netlists and one tt run with the
timing nodes saved. The table below keeps each finding with its failing case, the fix and the row
or run that covers it. Figures without a named run come from the sign-off run of the README
results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The registered WEn settled after the clock-derived enables. In every read after a write,
       write_pulse peaked at 1.03 V and q_int dipped to 1.45 V through the write-through path,
       and SAE fired inside the first write after a read.
     - serious
     - WEn is latched in the clock gate beside CEn, so write and read are settled before
       clk_gated rises. The WEn flop is gone. The write decoding is described in the write
       enable race note.
     - Own rows ``write_select_read`` (the read position's column write select, since the
       write pulse line is gone) and ``sae_write`` (at most 10% of VDD), and access and split
       taken separately over reads after reads and after writes, at every corner.
   * - L2
     - The read wordline fell 0.98 ns after SAE at the far end, so every bitline swung 1.25 to
       1.35 V in a read. The write wordline outlasted the write pulse and half-selected lines
       fell to 0.9 V.
     - serious
     - wl_enable_b rises from the trim stage ahead of the SAE tree through one local
       inverter, and every stage of the end is sized for its falling edge (32 um wl_enable_b
       PMOS, 8 um local enable NMOS, 6 um row gate PMOS, 24 um driver NMOS); six replica cells
       and a smaller trim unit keep code 7 under 400 mV of swing. The write wordline ends on a
       timer discharged through a copy of the cell's stack (read wordline tail, calibration
       read swing and write wordline width notes).
     - Own rows ``bitline_swing`` (at most 400 mV) and ``half_selected`` (at least 1.2 V), both
       met at every corner: the largest swing is 344.9 mV at tt and 373.8 mV at ff, in the
       reads that save words 1023 and 1015 at code 7 (README results table).
   * - L3
     - The supply was 0.885 mA at tt against 0.6 mA.
     - serious
     - Read wordline off at sense_fire, minimum precharge devices without equalisers, read
       select only in reads, write select gated by the write, lighter write gates and select
       drivers, replica wordline off at its detector. The charge of each line is kept in the
       supply budget note.
     - Supply row at tt; missed after three recorded attempts (supply note), pending with its
       figure.
   * - L4
     - The trim path held three bypass multiplexers and the SAE tree beside 196 ps of cell
       tracking. Code 0 gave 112 mV and steps 88 to 128 mV, so the search ended at code 0.
     - serious
     - One starved stage with no multiplexer in the path, its node discharged through two
       copies of the cell stack and loaded by switched units of 1, 2 and 4 (trim step and
       trim unit switch notes).
     - The trim sweep at all five corners (trim sweep note) and the own row ``trim_code``
       (at least 2) at every corner.
   * - L5
     - The margin was the pair current times a switched source resistance, 118 mV with the
       inputs at VDD and 40 to 72 mV with them 0.3 V lower.
     - serious
     - The margin is a charge of VDD times 7.6 fF taken from the sense node that should stay
       high once the precharge is off, 5.5% of the selected bitline and sense node. A margin
       pair with a reference, tried first, failed in the slice (margin pair note).
     - Own rows ``margin_pos`` and ``margin_neg`` (75 to 105 mV, both signs, every corner),
       and the order of the probe results over the codes in the margin pair note.
   * - L6
     - The SAE line carried two of its eight amplifiers and an ideal 30 fF. write_pulse lacked
       the other drivers' loads. Wire estimates were ideal R and C.
     - moderate
     - The other amplifiers, drivers and write-through inputs hang on the lines as kit
       devices. Wire resistance is the kit's res_generic_m1 and _m2 with each wire's width and
       length. Wire capacitance estimates follow cvpp_cor and are labelled as estimates. The
       array is drawn and extracted, and column_load and wordline_load take their lengths
       from the drawn pitch.
     - The slice at ss and ff, which carry the res and cap corners, and the array
       configuration.
   * - L7
     - The last read of the slice was sampled after CEn had risen, and words 1015 and 1023
       were never read after calibration restored them.
     - moderate
     - Every check samples Q inside its enabled cycle, and words 1023 and 1015 are read back
       after RDY, expecting the background they held before calibration.
     - The ``pattern`` and ``function_tt`` rows, from ``scripts/slice_checks.py``, whose
       tests hold a planned step captured as another kind to a failure.
   * - L8
     - The slice took 1038 s of analysis at tt and about 1500 s at fs.
     - moderate
     - The deck keeps ngspice's trtol of 7, which the XSPICE bridges had lowered to 1, prints
       its figures through a post script, and saves only the measured nodes. The initial
       operating point still takes about 130 s by gmin stepping, and the extracted array adds
       its capacitors.
     - CPU time of each phase, printed by the slice bench and recorded in the README. In the
       CI run 659 s at tt and at most 681 s at the other corners; 864 s at tt on a machine
       shared with other runs (slice CPU time note).
   * - L9
     - The kit's corner files put the NMOS letter second, so slow NMOS hot was never run, and
       the sense offset row held only one tail.
     - moderate
     - fs runs at 1.62 V and 85 C. The offset row holds both tails of its 30 samples.
     - Every locked row at fs, and ``sense_offset`` at both tails.

3. Findings on the model, flow and array landing
================================================

The landed slice was read again and run at tt with the charge of every line traced. The table below
keeps the findings that the supply work covers, and one on the split at fs, each with its failing
case, the fix and the row or run that covers it. The other findings of that reading (the guard
against the weakest cell, the read window over supply, the datasheet's interface timing, the model's
failing reads, the controller's constraint and unknown inputs, and the array's own checks) are open
and are not listed here. Figures come from the runs that the supply budget note and the README name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - The slice drew 0.720 mA at tt against 0.6 mA. Enables and predecode lines switched in
       every cycle: wl_enable_b into eight local inverters, three predecode lines, pd_enable into
       128 row precharge gates, write_pulse across 32 bits, a write timer that ran in reads, and
       lumped wordline gates 31% heavier than a real row.
     - serious
     - 4:16 and 3:8 pulsed predecoding into dynamic NAND2 rows precharged by their group's line.
       A stop line (stop_b) into one small group gate replaces wl_enable_b across the rows. The
       write drivers take the end of the write from pre_b and a data_write level, so write_pulse
       is gone. The timer runs only in writes. The lumped wordline gates carry a real row's
       charge. Attempts and costs are in the supply note.
     - Locked row ``supply`` at tt, still missed at 0.610 mA and in ``signoff/pending``; the line
       table after the change in the supply budget note; every other row at every corner; the
       crossing of ff devices with high wire R and C.
   * - N4
     - Every row group's local wordline enable switched in every cycle, about 2.4 pC a cycle in
       the macro and none of it in the slice.
     - moderate
     - Each group's local enable is a NAND of the stop line and its static group select, so only
       the selected group's enable switches. The slice's stop line carries the other seven
       groups' gates.
     - The macro's charge per read and per write in the supply budget note, scaled from the
       measured line charges.
   * - N5
     - A slice run holds about 2.5 GB in ngspice and CI ran seven at once, near 20 of 23 GB, so
       other runs on the machine were killed and a 16 GB machine would fail.
     - moderate
     - ``scripts/run_jobs.py`` sets the runs at once from the free memory (2.8 GB a slice run and
       1 GB for the rest), prints the memory it saw, and stops with a clear message where not one
       slice run fits. ``make check`` and the runs outside CI use it. Repeated loads were already
       lumped on kit devices; the replica cells and the array stay separate, because their
       mismatch matters.
     - Tests of ``run_jobs.py``, the peak memory of each bench in the README, and the count that
       CI prints.
   * - N12
     - At tt the pattern's reads split from 156.9 to 189.1 mV, lowest after a read of the other
       bit on the same column.
     - moderate
     - A read swings every column of its row, and the precharge started after CLK fell, so the
       fallen line was 6 to 8 mV low at the next edge. The precharge now starts once SAE has
       latched (read bitline restore note). A line written low is still 48 mV low at ss and
       12 mV at sf, because the write gate lifts it only to one threshold under VDD.
     - Own row ``restore``, met at tt, ff and fs; ss and sf stand in ``signoff/pending``.
   * - N13
     - Comments and text disagreed with the circuit: the replica's cell count and swing, the
       write select driver and its closing, write_pulse's loads, the read latch's loads, README
       3.2, the datasheet's timing diagram and the shared-bus condition of the reset request.
     - minor
     - Each corrected where this work touched the file, README 3.2 included.
     - Reading of the changed files.
   * - N14
     - At fs the code 3 probe passes by millivolts with time steps of at most 50 ps, leaving
       code 4 and a worst column under 120 mV.
     - moderate
     - Split at fs given as not met.
     - Datasheet 7.2 and 10, README 3.
