===========================
Trim sweep at every corner
===========================

1. Result
=========

The split at sense-enable was read for every trim code with ``make trim-sweep-all``
(``scripts/trim_sweep.py --corner all``), on the slice with the extracted array and the margin
off, after the wordline end was resized and the trim stage retuned (six replica cells, 1.7 um
trim unit; calibration read swing note). Each code reads word 1023 (ones) and word 1015 (zeros)
at position 7, and the smaller of the four splits is given. The table below holds the split in
mV at each corner; a star marks a code at which the reads gave wrong bits.

==== ====== ====== ====== ====== ======
Code tt     ss     ff     sf     fs
==== ====== ====== ====== ====== ======
0    0.0*   1.4    -0.1*  0.0*   2.1
1    7.4    23.1   0.0*   0.0*   23.7
2    46.7   58.6   14.9   12.0   54.3
3    85.6   101.4  68.7   41.0   86.0
4    128.7  140.9  114.5  89.1   119.9
5    170.6  184.9  158.8  123.6  155.4
6    222.3  229.3  200.8  166.1  187.1
7    267.3  263.2  256.2  202.5  222.4
==== ====== ====== ====== ====== ======

At code 0 at tt, and at codes 0 and 1 at ff and sf, SAE fires before the bitlines part and the
reads give wrong bits (one or two, no Q edge), so the margin probes at those codes fail as they
should. At
sf the wordline, driven by PMOS, rises late while the NMOS-starved trim stage is fast, so codes
0 to 2 give almost no split. Access at code 5 is 1.760 ns at tt, 2.696 ns at ss, 1.317 ns at ff, 2.114 ns at sf, 2.247 ns at fs.

2. Against the plan
===================

Code 0 stays under 90 mV at every corner (at most 2.1 mV). From code 2 upward a step adds 29 to
55 mV. Within the planned 35 to 60 mV lie every step at tt and ff from code 2 up, and all other
steps from code 2 up except 6 to 7 at ss (34 mV), 2 to 3 and 4 to 5 at sf (29 and 35 mV, the
second just under), and three of the five at fs (32 to 34 mV). The first two steps are smaller
where codes 0 and 1 give no split. Code 6 gives 222 mV at tt, 229 at ss, 201 at ff, 166 at sf
and 187 at fs, under the planned 250 mV everywhere: the plan's range and the own row on the
bitline swing pull against each other, because the swing at code 7 is its split plus a tail
of 60 to 90 mV, and code 7 is one step above code 6, so code 6 over 250 mV would put code 7 at
ff over 400 mV of swing. The swing row was chosen, and the range stays open in
``signoff/pending`` (``trim_range``). Calibration ends at code 5 or 6 at every corner, so the
own row ``trim_code`` holds, and the split after calibration is at least 147 mV at every corner
(README results table).

The sweep at commit 93625f6, before the change, gave code 6 over 250 mV at tt and ss (268 and
289 mV) and steps of 27 to 58 mV from code 1 up, with code 7 swinging the bitlines up to 519 mV
in the slice.
