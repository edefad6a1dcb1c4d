# Output gate: a rising oe at drive1's rise shortened the first pulse

## 1. What failed

The first form of the one-latch gate passed oe through an nMOS gated by restore and a pMOS gated by
drive1. A block deck run by hand drove 26 output buffers from one ring-like source at 4.8 GHz
(0.53 V swing, 20 fF loads), each with its own oe edge (15 ps, through 1 kΩ into 1 fF), the edges
2 ps apart (tt, transistors, cells of commit d2e1e34). With oe rising, the shortest output pulse
was 49.5 % of the period for edges up to 24 ps after the source's mid-rise, then 48.9, 47.8, 45.7
and 38.7 % at 28, 30, 32 and 34 ps, past the project's 40 %. From 36 ps on the gate opened a
period later with whole pulses. With oe falling every pulse was 49.8 % or more. The modes bench
at tt on commit 237dd77 met the same edge: its start gave out270 a first pulse of 40.6 %, where the
other outputs gave 49.2 % (`make modes CORNER=tt WORKERS=3`, transistors, oe from the logic's flop
on CK_DIV).

## 2. Cause

A rising oe passed the pMOS, which shut only when drive1 rose. An oe that reached the latch node
just before then left the inverter and the g driver to finish after drive1 had risen, so drive2
fell late and the first pulse was cut by that lag. A falling oe passed the nMOS, which shuts a
stage earlier on restore's fall, so g settled before drive1 rose.

## 3. Fix

The pMOS side is now two devices in series, one gated by drive1 and one by early, the output of a
one-fin inverter on restore, so it shuts on restore's fall as the nMOS side does, and still opens
only on drive1's fall. The dummies carry the inverter's two fins on restore. The same sweep on
commit 756880d gave the shortest pulses below (transistors, 2 ps steps from 10 ps before the
source's mid-rise to 40 ps after it).

| oe rising | tt | ss | ff |
|---|---|---|---|
| shortest pulse, 6 ps before the edge where the gate waits a period, % | 49.0 | 47.3 | 49.4 |
| shortest pulse, 2 ps before that edge, % | 44.3 | 40.9 | 39.4 |

At tt a sweep in 0.1 ps steps over that edge gave pulses below 40 % for edges within 0.7 ps of
it, down to 26.5 %. A single latch resolves an oe that arrives as it shuts late, so a sliver of
phases stays. With four outputs a quarter period apart, about 1.3 % of oe's phases at 4.8 GHz fall
in one of them at tt. The logic launches oe at a phase set by CK_DIV's path and its clock tree,
which is not yet built, and the modes bench measures the phase that the path without the tree
gives at each corner.
