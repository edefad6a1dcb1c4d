# Output gate: the start from rest failed its operating point at ff

## 1. What failed

With the latch's pMOS side shut by early (restore's own inverter), the osc bench at ff stopped in
its first run, the start from rest: gmin and source stepping failed and the operating point
ended with "Timestep too small; initial timepoint: trouble with node rail" (`make osc CORNER=ff
WORKERS=3` on commit 80178be, transistors). The same bench had run at tt and ss on commit 756880d's
cells.

## 2. Cause

From rest every restorer sits at its trip point, so restore is mid-supply and early's inverter is
one more high-gain stage in each of the four driven buffers, as the old gate's clock inverters
were (note "Output gate: the operating point from rest failed at every corner"). Only the latch,
latchb and g were held for the operating point.

## 3. Fix

Each deck now holds early low and the pass node lp at oe's level with the latch (decks.gate_nodesets
and the block decks), for the operating point only. The failing deck, copied and rerun by hand
with those holds (`ngspice -b`, one thread, transient cut to 50 ps), converged by source stepping,
with early held low or high.

## 4. Runs from a recorded state

With those holds the start ran, and the bench then stopped in a recode run at ff, whose first time
point failed ("trouble with node voe#branch", `make osc CORNER=ff WORKERS=3` on commit 47860dc).
Such a run holds the recorded run state and only guesses the other nodes, and early and lp were
not in the state, so early was solved against a restore held mid-edge. Both are now state nodes
(decks.OUTPUT_BUFFER_NODES). The failing deck, rerun by hand with them held at the guessed values,
reached its end.
