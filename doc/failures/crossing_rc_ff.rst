===================================================================
Writes lost at ff devices with high wire resistance and capacitance
===================================================================

1. Failure
==========

The whole slice at ff devices, 1.98 V and 85 C with high wire resistance and capacitance, a
crossing that the five sign-off corners do not cover, calibrated at code 7 with RDY after 15
cycles but read 8 bits wrong (``python3 scripts/crossings.py --crossings ff_rc_high``). The
storage nodes showed that several writes of the pattern left their cells unchanged. The write
of word (row 2, position 7) with data 3 flipped column 15 but not column 7, and the writes of
(11, 7) with 0 and, in the inverse pass, of (15, 0), (2, 7) and (6, 7) with 0 flipped nothing.
The write bench passed at the same crossing with a flip of 0.272 ns. Every figure in this note
is from the schematic blocks with the drawn array's capacitance-only extraction, in plain
ngspice.

2. Cause
========

The write wordline ends when the write timer trips, and the timer is a copy of the cell's read
stack. It follows the devices and not the wires, so at ff devices it ends the wordline as early
as at the ff corner, where the wires are at their low end. At high R and C the far end of the
wordline rises later and lower, and the written bitline at the array end falls later, so the
cell trips only as the wordline falls.

The table below compares a write of 1 into word (2, 7) in a scratch copy of the write deck
that runs the pattern's first seven writes with static pins at trim code 7. Times are from the
rising CLK edge, at half of VDD.

====================================================  =========  ==========
Signal                                                ff         ff, high
                                                                 R and C
====================================================  =========  ==========
wordline driver output, rise / fall (ns)              0.909 /    0.920 /
                                                      1.241      1.241
far-end wordline, rise / fall (ns)                    0.988 /    1.060 /
                                                      1.312      1.350
far-end wordline, peak (V)                            1.78       1.53
column write select at the slice bits, rise (ns)      0.803      0.824
written bitline at the array end, fall (ns)           0.971      1.029
cell node q, rise (ns)                                1.185      1.340
q rise to far-end wordline fall (ns)                  0.127      0.011
====================================================  =========  ==========

Over the seven writes at ff, high R and C, the time from q crossing half of VDD to the fall of
the far-end wordline was 0.000 to 0.028 ns for writes of 1, against 0.127 ns or more at ff. In a
write of 0, q falls first and the cell trips only when qb rises. In the write of 0 into (11, 7),
q fell through half of VDD at 1.260 ns and qb rose through it at 1.333 ns, 17 ps before the
far-end wordline fell.

A scratch copy of the slice deck, cut after the write of (11, 7), reproduced the failure. In
that write q fell through half of VDD at 1.268 ns, but qb had risen only to 10% when the
far-end wordline fell at 1.348 ns, and the cell returned to its old state. The same write in
the static deck ran 8 ps earlier and flipped. The writes at this crossing thus lie within a few
picoseconds of failing, and the history before each decides which ones fail.

3. Attempts
===========

Each attempt below was run at ff with high R and C in the static scratch deck of section 2,
and its margin is the smallest time from a written cell's q crossing half of VDD to the fall of
the far-end wordline. The half-selected level is the lowest bitline of an unwritten column in a
scratch copy of the write bench at sf with every bitline saved. Before any change it gives
1.327 V, where the whole slice of the sign-off run gives 1.311 V.

=====================================================  ===========  =================
Change                                                 Margin (ns)  Half-selected at
                                                                    sf (V)
=====================================================  ===========  =================
none                                                   0.000        1.327
write timer gate capacitor 6 to 8 um                   0.144        1.180
write timer gate capacitor 6 to 7 um                   not run      1.256
write pass gates and their lumped loads 2 to 3 um      0.057        not run
write pass gates and their lumped loads 2 to 4 um      0.067        not run
4 um gates, write select driver PMOS 16 to 24 um       0.086        1.326
4 um gates, 24 um driver, timer capacitor 7 um         0.140        not run
=====================================================  ===========  =================

A longer wordline buys margin at every corner but lowers the half-selected bitlines at sf by
about 70 mV for each micrometre of timer capacitor. At 8 um they fall under 1.2 V, and 7 um
spends most of the room that the row leaves. The wider write pass gates with the larger select
driver pull the bitline down sooner and leave the wordline as it was. In the scratch slice
deck cut after the write of (11, 7), this change flipped every write, calibration writes
included, with a smallest margin of 0.085 ns. The unchanged slice lost the write of (2, 7) in
column 7 and both bits of the write of (11, 7).

4. Fix
======

The four NMOS write pass gates of each column and the lumped write gates of the other 30 bits
went from 2 to 4 um, and the PMOS of each column write select driver from 16 to 24 um. The
wordline and its timer are unchanged.

The write bench (``signoff sim signoff/figtide.toml write --corner C``) gave the flips below
after the change, with no read-back error and no storage node between 20% and 80% of VDD at
any corner. The flips before are the sign-off results (*Figtide*, section 3). At the
crossing, signoff cannot move the wires, so the same bench ran in plain ngspice. The
half-selected level is from the scratch write deck with its bitlines saved, which gave 1.327 V
at sf before the change and was not run before it at the other corners.

=================  ================  ===============  ================
Corner             Flip before (ns)  Flip after (ns)  Half-selected
                                                      after (V)
=================  ================  ===============  ================
tt                 0.268             0.223            1.486
ss                 0.383             0.329            1.372
ff                 0.198             0.160            1.600
sf                 0.273             0.224            1.326
fs                 0.419             0.338            1.378
ff, high R and C   0.272             0.199            1.743
=================  ================  ===============  ================

The read deck of words 1023 and 1015, run in plain ngspice at each corner's calibrated code,
gave the figures below before and after the change, with no read error at any corner. The
wider write gates add junction capacitance to every bitline, which costs up to 4.5 mV of split
at fs.

===========  ====  ===============  ===============
Corner       Code  Access (ns),     Split (mV),
                   before / after   before / after
===========  ====  ===============  ===============
tt           5     1.760 / 1.760    170.6 / 168.9
ss           5     2.696 / 2.696    184.9 / 182.9
ff           6     1.345 / 1.345    200.8 / 198.9
sf           6     2.179 / 2.179    166.1 / 164.5
fs           5     2.247 / 2.247    155.4 / 150.9
===========  ====  ===============  ===============

At the crossing, the whole slice (``python3 scripts/crossings.py --crossings ff_rc_high``)
calibrated at code 7 with RDY after 15 cycles and read no bit wrong. It gave an access of
1.474 ns, a split of 171.5 mV, a largest bitline swing of 347.7 mV, a lowest half-selected
bitline of 1.737 V and no storage node at mid-rail.

The ``make check`` run at commit b594740 ran the whole slice at the five sign-off corners after
the change. Every row that held before still holds. The split of the worst column is 156.9,
171.7, 191.4, 153.2 and 145.7 mV at tt, ss, ff, sf and fs, the lowest half-selected bitline 1.309 V
at sf, and the write flip at most 0.338 ns (fs). The larger write select driver and gates add
charge to every write, so the supply current at tt rose from 0.701 to 0.720 mA, on a row that was
already not met. The standby bench at ff gave 47.984 uA against 45.4 uA before the change, from
the off current of the wider driver PMOS, on a stretch row that was also not met.
