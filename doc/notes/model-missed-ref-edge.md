# Model runs with a REF edge that the logic never saw

## 1. What failed

A run of the model bench at tt stopped with "3222 decisions for 3224 REF edges" in a cold start
at ratio 14.7 (seed 2). An earlier run of the same start had passed the same check with 3223
decisions, one short, which the check allowed for the last REF edge.

## 2. Cause

Two faults, each taking one decision line from the log.

The logic printed no decision for the REF edge at 5.569 µs. The bridged reference rose at
5570.800999 ns, 1 ps after its corner, and the divider event of the oscillator model reached the
library 0.14 ps before it (XSPICE event lists of dref and dpassed). The library's clock block never
ran for that edge, with the bridges split as in the bench or in one instance, and with the
library's output delay at 1 ps or 0.01 ps. How d_cosim loses the edge was not found. Because the
count check only compared numbers, a run with such a gap paired every later decision with the REF
edge before its own.

ngspice prints its message on the stop condition into the middle of the library's line whenever
the two outputs meet, as in "model ref 132986 : condition met: stop when v(c17) > 0.5" followed
three lines later by "800999 1 85 16 1". The log reader dropped that line, so a run lost one more
decision at random, depending on how the two outputs were buffered.

## 3. Fix

The log reader takes the message out and joins the line around it, and each decision is paired
with the last REF edge before it by time, within one REF period. An edge without a decision is
counted and reported as model.missed_ref_edges. More than two in one run, a decision with no REF
edge before it, or two decisions for one edge fail the run. The cause of the lost clock edge in
d_cosim stays open. Before the fix one edge was lost at tt (cold start at ratio 14.7, seed 2, 5.6 µs into the run,
before lock) and one at ss (cold start at ratio 16, seed 2), in runs that feed only their lock
time. In the runs of the bench with the fix, model.missed_ref_edges was 1 at tt and 0 at ss and
ff.
