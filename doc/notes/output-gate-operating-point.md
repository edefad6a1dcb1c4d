# Output gate: the operating point from rest failed at every corner

## 1. What failed

The output buffer gained an output gate (a NAND in place of the second driver stage) and two
synchroniser flops clocked from drive1 through two inverters. With the buffers self-biased at
their trip point, every osc deck started from rest stopped in its operating point at tt, ss and
ff ("Timestep too small; initial timepoint"), after gmin and source stepping had failed. Nodesets
on the flops' nodes at the levels of their oe did not help (osc bench at tt on the tree that
became commit 91d3146, folder start). Holding the flops alone (91d3146) was not enough once the
outputs carried their 20 fF, and the core's power deck, started from the core's solved point as
nodesets, failed the same way at tt (osc bench at tt on commit 4722d31, folder power).

## 2. Cause

With the restorer at its trip point, drive1 and the flops' clock sit mid-supply, so both latches of
each flop are half open and the clock's two inverters add two gain stages to the restorer's chain.
Newton then has to resolve a chain of high-gain stages at mid-supply and four latch loops at once,
for each of the eight output buffers. The note in the output buffer on a taper of five stages
records the same failure at ff.

## 3. Fix

Every deck holds each output gate's flop nodes, its clock and its gate (.ic) at the levels of its
oe for the operating point (decks.gate_holds), both from rest and from a solved point. The
transient then releases them, and within two ring periods the flops hold what oe sets. From rest
the operating point of the osc deck took 42 to 53 s at tt, ss and ff with the outputs loaded
(decks of commit 4722d31 run by hand with a 50 ps transient, four at once).

## 4. Trial not kept

The buffers were first held by the ring's enable, which pulls every buffer's bias to ground while
the ring is stopped and so also opened the operating point. Every run from rest then started
with the buffers' bias at ground, about 30 ns of recovery before the clock phases toggle, where the
tuning fits, the power deck and the loop's runs start the ring at 20 ps and measure within
nanoseconds (the power run at tt counted 19 of its 20 output edges). The hold is now a pin of its
own, sleep, which the logic raises only in sleep.
