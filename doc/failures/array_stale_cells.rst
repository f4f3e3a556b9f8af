=====================================================
Planted array fault missed on cells of an earlier run
=====================================================

1. Failure
==========

The first sign-off run of ``signoff/array.toml`` with the planted fault
``tests/faults/array_pulldown_width.patch`` (pull-downs drawn 0.48 um wide in place of 0.84 um)
failed the faults check: "no item of lvs went from pass to fail". In the faulted copy the
extracted array still held 512 pull-downs of w=0.84.

2. Cause
========

``layout/bitcell_array.tcl`` works inside ``build/layout``, where the .mag cells of the last run
lie, and the copy that signoff makes for a fault holds that build folder too. ``load
figtide_pulldown`` read the old 0.84 um cell from disk, and the generator then painted the
0.48 um device over it, so the old diffusion covered the new one. The clean runs never showed
it, since they painted the same device over itself.

3. Fix
======

The script deletes the .mag cells and the GDS in ``build/layout`` before it draws, so every cell
is new (Magic's log says "couldn't be read, creating new cell" for all five), and
``layout/layout.mk`` draws the array again on every call. The drawn gates from the pull-downs
up to the pull-ups now start at the devices' centres, so a narrower pull-down keeps its gate
joined, and the fault is a pure width slip: LVS reports each ``xdq`` and ``xdqb`` as
W=0.48 in the layout against W=0.84 in the schematic, and the faults check passes.
