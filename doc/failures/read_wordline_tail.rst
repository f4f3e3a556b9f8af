===================================================
Read wordline held a nanosecond past sense enable
===================================================

1. Failure
==========

In the first slice, every bitline of the read row swung 1.25 to 1.35 V in a read at tt, against
the 400 mV that the supply budget allows, because the far end of the read wordline fell 0.98 ns
after SAE.

2. Cause
========

The read end ran from SAE through the wordline enable driver, a two-stage local enable, a
0.84 um PMOS in each row gate and a 4 um driver NMOS into the full row. Each stage was sized for
the rising edge only.

3. Fix
======

The read end is taken from the trim stage's fire inverter, ahead of the sense-enable tree. The
global wordline enable is active low and set by one NAND from the gated clock, so each row group
needs one local inverter, and the row gate and driver pull-down are sized for the fall. SAE now
fires once the end has reached the global enable line, so it rises as the far-end wordline falls.
In the scratch read sweep the swing at the calibrated code was 236 to 290 mV at tt and at most
360 mV at the other corners; the slice's own row holds the largest swing to 400 mV.

The swing row was still missed at code 7 after this fix, because each stage was sized for its
rising edge; the falling edges were sized later (calibration read swing note).
