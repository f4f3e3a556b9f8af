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
     - Slice bench with explicit bridge delays. The run with 1 ns bridge delays is pending
       (``slice_bridge_1ns``).
   * - R4
     - With the replica started after the array wordline, code 0 already gave 150 to 200 mV of
       split, so the search always returned code 0 and proved no margin.
     - serious
     - The replica path starts at wl_enable ahead of the wordline wire, with a light replica
       wordline and its cells near the driver. Local SAE drivers.
     - Trim sweep at tt, recorded in the trim sweep note. Code 0 still gives more than 90 mV at
       tt. The sweep at the other corners is pending (``trim_sweep_corners``).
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
       rows. The sense and SNM benches do not check yet (pending ``sense_storage`` and
       ``snm_storage``).
   * - R7
     - The slow read-current floor was taken cold, where NMOS is faster than hot.
     - moderate
     - The floor is taken at sf, 85 C, and only NMOS-driven edges are starved.
     - Pending with the corners (``trim_sweep_corners``, ``crossings``).
   * - R8
     - The 50-cycle slice fitted 12 minutes only with lumped loads.
     - moderate
     - Lumped off cells and loads, no forced maximum step, only measured nodes saved.
     - CPU time of the slice bench at tt, recorded in the README.
   * - R9
     - The slow access column assumed 2.0 times typical where the kit's tables give up to 2.8.
     - moderate
     - The slow column is 2.4 times typical, and 1.5 ns at typical is a hard budget.
     - Access rows at ss and sf, pending with the corners.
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
     - Not built yet. At each process corner the slice must calibrate at one supply and
       temperature extreme and read at the other, both ways, held to the split and access
       limits.
     - Pending (``calibrate_then_move``).
   * - S4
     - After calibration the host raises CEn and OEn. The pin table of the request asks for
       RDY low while CEn is high, but RDY stayed high.
     - moderate
     - The calibration-done flag stays internal and gates Q. The RDY pin is that flag with CEn
       low, gated at the output driver.
     - The slice bench times RDY with CEn held low after the release, and the project's row
       ``rdy_deselected`` holds RDY low in the deselected cycle after the pattern. The
       controller testbench checks the flag.
