=======================================================
Margin pair passed and failed out of order in the slice
=======================================================

1. Failure
==========

The margin pair of the sense amplifier, with its gates at vdd and at a reference 5% of vdd lower,
measured 81 to 99 mV in the sense bench at the five corners. In the slice, words 1023 and 1015 read
with the margin on at fixed codes (tt, schematic array) gave the results in the table below. The
probe expecting 0 passed at code 1, with 67 mV of bitline split, and failed at codes 2 to 4, with
108 to 220 mV. A calibration search on these results stops at a code chosen by chance.

The table gives the result of each probe at tt, with the bitline split at sense-enable.

==== ========== ==================== ====================
Code Split (mV) Probe expecting 1    Probe expecting 0
==== ========== ==================== ====================
1    67         fail                 pass
2    108        fail                 fail
3    160        pass                 fail
4    220        pass                 fail
==== ========== ==================== ====================

2. Cause
========

When sae rises, the falling tail and internal nodes pull the four gates of the two pairs down by
200 to 450 mV within the 50 to 100 ps in which the amplifier decides. The sense nodes are held by
the bitline through a pass gate, the margin gates by vdd or the reference through a switch, and in
the slice the low bitline is still falling during the decision, so the sense node lags it by 40 to
80 mV. The decision compares sums of four currents whose gates differ in kick and lag by tens of
millivolts, which is as large as the split that the margin should judge. A variant with the high
margin gate tied to the high sense node measured only 32 mV in the sense bench for the same
reason.

3. Fix
======

The margin pair and its reference are gone. The margin is now a charge taken from the sense node
that should stay high, through a MIM capacitor whose lower plate falls by vdd once the precharge
is off. The charge spreads over the selected bitline and the sense node before the wordline has
done its work, so the amplifier decides as in any read, on a split that is smaller by a ratio of
capacitances, with the same kick and lag. With 5.8 fF, the slice at tt (schematic array) failed
both probes at code 1, passed the probe expecting 1 alone at code 2, and passed both at codes 3
and 4, so the results now keep their order.

With 5.8 fF and then 6.5 fF, the whole slice with the extracted array (the slice deck run at
each corner through scripts/slice_runs.py) calibrated to code 3 at fs and read a split of 113.6
and 113.4 mV there, under the 120 mV row. The margin's charge lowered the high bitline by only
76 mV at fs (86 mV at tt and 87 mV at ff with 6.5 fF), and one guard step adds about 30 mV at
fs. The capacitor was then sized so that the margin is at least 90 mV at every corner, as the
plan asks, and fs calibrates to code 4 with a split of 149.1 mV in the sign-off run of the
README results table. The sense bench's bitline (98 fF) was fitted to the drop at tt. With
7.6 fF, the sense bench (nominal devices) measures 99.2 and -99.2 mV at tt, 97.9 and -97.9 mV
at ss, 100.7 and -96.1 mV at ff, 91.8 and -90.2 mV at sf, and 93.3 and -91.7 mV at fs. The
margin follows vdd, so it is about 10% smaller at 1.62 V than at 1.80 V.
