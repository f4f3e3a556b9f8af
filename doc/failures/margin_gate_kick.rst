=================================================
Margin gates took a larger kick than the inputs
=================================================

1. Failure
==========

The first margin pair of the sense amplifier copied the input pair, with its gates switched to vdd
and to the reference through 0.84 um switches and nothing else on them. The sense bench measured a
margin of 69 mV at tt, 61 mV at ss, 83 mV at ff, 62 mV at sf and 69 mV at fs, against a reference
step of 90 mV at 1.80 V, 81 mV at 1.62 V and 99 mV at 1.98 V.

2. Cause
========

When sae rises, the tail falls by more than 1 V within about 50 ps and pulls every gate of both
pairs down through its gate-source capacitance. The sense inputs are held by the read pass gate
and the bitline behind it, and fell by about 210 mV at tt. The margin gates were held only by
their own small node, and fell by about 370 mV. The two pairs balance exactly only when their
gates take the same kick, and the larger kick on the margin gates took a quarter off the margin.

3. Fix
======

Each margin gate is now loaded like a sense node behind the column mux. Its switches have the
size of a read pass gate, six idle pass gates and one precharge device hang on it as dummies, and
the reference node is held by 130 fF, as a bitline. The sense bench then measured 91 mV at tt,
82 mV at ss, 99 mV at ff, 81 mV at sf and 82 mV at fs when expecting 1, within 2% of the reference
step at each corner. At tt the margin moved by 3 mV at most for an sae rise from 63 to 320 ps,
and not at all for a bitline of 130 or 150 fF.
