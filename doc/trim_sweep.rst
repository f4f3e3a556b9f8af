===========================
Trim sweep at every corner
===========================

1. Result
=========

The split at sense-enable was read for every trim code with ``make trim-sweep-all``
(``scripts/trim_sweep.py --corner all``), on the slice with the extracted array and the margin
off. Each code reads word 1023 (ones) and word 1015 (zeros) at position 7, and the smaller of
the four splits is given. The table below holds the split in mV at each corner.

==== ===== ===== ===== ===== =====
Code tt    ss    ff    sf    fs
==== ===== ===== ===== ===== =====
0    21.8  40.4  0.0   0.0   30.9
1    56.0  79.1  27.8  6.0   56.4
2    90.1  117.8 62.9  45.4  84.0
3    132.9 167.4 107.3 84.7  119.0
4    184.2 194.5 154.0 124.6 154.4
5    226.2 252.6 197.3 168.5 193.2
6    267.7 288.5 242.9 212.0 227.0
7    321.8 332.7 301.0 252.1 268.3
==== ===== ===== ===== ===== =====

At ff, code 0 fires SAE before the bitlines part, and both words read wrong (two bits). At sf
codes 0 and 1 give almost no split, because the wordline, driven by PMOS, rises late while the
NMOS-starved trim stage is fast. Access at code 4 is 1.75 ns at tt, 2.70 ns at ss, 1.30 ns at
ff, 2.08 ns at sf and 2.24 ns at fs.

2. Against the plan
===================

Code 0 stays under 90 mV at every corner. From code 1 upward a step adds 27 to 58 mV. Within the
planned 35 to 60 mV lie every step at sf and ff above code 1, and every other step except four:
code 1 to 2 at tt (34 mV), 3 to 4 at ss (27 mV), and 1 to 2 and 5 to 6 at fs (28 and 34 mV).
The first step, from code 0 to 1, is 34 mV at tt, 28 mV at ff, 6 mV at sf and 26 mV at fs. Code
6 gives more than 250 mV at tt and ss only (243 mV at ff, 212 mV at sf, 227 mV at fs).
Calibration ends at code 4 or above at every corner, so the own row ``trim_code`` holds, and the
split after calibration is at least 149 mV at every corner (README results table). The plan's
step and range targets stay open in ``signoff/pending`` (``trim_range``).
