==============================================
Write bench operating point failed at fs
==============================================

1. Failure
==========

In the first whole sign-off run, the write bench at fs (1.62 V, -40 C) stayed in gmin and source
stepping for more than 14 minutes of CPU and gave no figure, while tt, ss, ff and sf ran.

2. Cause
========

The operating point of the whole slice, with every cell, register and latch held by an initial
condition, is hard to find at fs. Each Newton iteration is slow because every kit device carries
its own model copy, about 2.5 GB for the slice.

3. Fix
======

The write bench starts its transient from the initial conditions (uic) and lets the other nodes
settle during the first clock phase, before the first edge at 10 ns. At fs it then flipped in
0.32 ns with no read-back error and no storage node between 20% and 80% of VDD at 0.5 ns, and at tt
in 0.23 ns against 0.25 ns from the operating point.

4. Later change
===============

Started from the initial conditions alone, the sense timing fired once at power-up and left
q_int near mid-rail at 0.5 ns. The write bench therefore starts from the operating point again,
with every storage node held by its initial condition. In the sign-off run of the README
results table it gave a figure at every corner, fs now being 1.62 V and 85 C (flip 0.429 ns at
fs, no read-back error).
