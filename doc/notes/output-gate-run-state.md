# Output gate: runs from a recorded state started with the gate shut

## 1. What failed

The osc bench at tt stopped in its duty runs with "fewer than two whole periods" (`QUADCLOCK_CORNER=tt
python3 benches/bench.py osc` on commit 1c8039f, transistors). In the measuring run at 4.8 GHz
(0.93 ns) out0 and out270 gave four and five rising edges, while out90 made its first rising edge
at 470 ps and out180 at 522 ps.

## 2. Cause

Since the output buffers gained their gate, oe reaches each output through two flops clocked where
drive1 falls. Every oscillator run after the first holds the ring and buffer nodes at the state
that an earlier run ended in and solves the rest at its operating point. The flops were not among
the held nodes, and their operating point is bistable, so each run found some gates open and some
shut (out90 and out180 shut in this run, out0 and out270 open). A shut gate opens only after two
falls of drive1, and the output misses its first edges. The tuning runs measure the ring nodes
alone and were not affected.

## 3. Fix

The gate's nodes (its clock pair, the synchroniser outputs and the gate itself) and the storage
nodes of both flops in every output buffer (master, slave, their complements and the feedback
nodes of xs1 and xs2) are part of the run state (decks.state_nodes, GATE_FLOP_NODES), so a run
starts with each gate as the run before it ended. The start-up run begins from the clamp with the
gates held open for its operating point (decks.gate_holds).

## 4. The start from rest

The osc bench's start run (the outputs over a start, from rest with oe low until the release)
failed at tt and ff: every output moved before its gate opened, and a pulse of 8.2 % (tt) and
8.6 % (ff) of the period was cut (`QUADCLOCK_WORKERS=2 QUADCLOCK_CORNER=C python3
benches/bench.py osc` on commit 290f63c with the merged branches, transistors). Cause: a deck from
rest held every gate's flops open for its operating point whatever its oe, so the gates started
open and closed two falls of drive1 later, on a ring that was starting. Fix: the oscillator deck
takes the level of oe at its operating point (decks.osc_deck, gate_open), and the start run holds
its gates shut. The start deck of that tt run, rerun by hand with the gates held shut, kept every
output low until the release and then gave whole pulses, the shortest 49.2 % of the period.
