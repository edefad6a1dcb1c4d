# Quantizer: balance point moved by unequal input edges

## 1. What failed

The quantizer compares the interpolator's output (div) with the reference as it arrives at the
IP's pin (ref_in). In the loop bench's transistor runs the reference reached that pin from an ideal
bridge behind 200 Ω with the same edge at every corner, while div came from the interpolator's
restoring stage, whose edge follows the corner. The table below lists the 20 to 80 % rise times
in the transistor runs of the CI run on commit 34d964d.

| corner | ref_in, ps | div, ps |
|---|---|---|
| tt | 12.0 | 9.3 |
| ss | 12.0 | 13.9 |
| ff | 12.1 | 6.5 |

The decisions of those runs, read against the difference of the two pins' mid-supply crossings and
the decision before, bound the balance point in the core (transistors, every cycle from the placed
edge to the end of the record).

| corner | threshold after a 0, ps | threshold after a 1, ps | block fit, after a 0 and a 1, ps |
|---|---|---|---|
| tt | -0.51 to +0.54 | +0.12 to +2.39 | -0.875, +0.125 |
| ss | -2.80 to -0.83 | -3.58 to -0.41 | -1.125, +0.125 |
| ff | +0.58 to +1.35 | +2.04 to +3.34 | -0.875, -0.125 |

At ss the core's balance point lay one to two picoseconds before the block fit's, and at ff one to
three picoseconds after it, so the decision at -3.32 ps that the sign row counted at ss (note
"Quantizer: a wrong first decision in the transistor run at ss") and the model's quantizer at ff
were both off by the same mechanism.

## 2. Cause

The quantizer's first stages are inverters, whose delay depends on the slope of their input. With
equal edges on both pins that dependence cancels, but an edge slower on div than on ref_in delays
div's side more than its mid-supply crossing shows. The quantizer's fit deck was run again with
separate edges on the two sources (transistors, 0.5 ps steps of the offset, each after a decision
of the other sign, run by hand on commit 54c1e10).

| corner | ref edge, div edge (0 to 100 %), ps | threshold after a 0, ps | threshold after a 1, ps |
|---|---|---|---|
| ss | 15, 15 | -1.25 | +0.25 |
| ss | 15, 23 | -2.75 | -1.75 |
| ff | 15, 15 | -1.25 | -0.25 |
| ff | 15, 10 | +0.25 | +1.25 |

The slower div at ss and the faster div at ff move both thresholds by 1.5 to 2 ps, as in the core.
A run of six equal decisions before each offset gave the same thresholds at ss as a single one, so
the quantizer keeps no memory beyond its last decision.

## 3. Fix

The reference now passes through a receiver (cells/receiver.sp) before the quantizer. Its last
three stages copy the interpolator's restoring stage and drive the same load (the quantizer's
three first stages and 1 fF of wire), so refq and div rise alike at every corner, whatever edge
the reference brings to the pin. The quantizer's fits drive div through a copy of the receiver, so
that both inputs rise as in the core, and give the thresholds as differences at the quantizer's
inputs (div less refq). Both fit sources have the loop run's reference edge (20 ps behind 200 Ω),
because the receiver's delay depends on it by about 1.1 ps. The fits also give the receiver's
delay, which the model adds to the reference. The loop bench measures the differences of the ten
compared cycles, and the full run's lock, at the quantizer's inputs.

The table below gives the quantizer's fits in the CI run on commit 49a400e (transistors). The
decision time runs from the reference pin, so it now holds the receiver's delay.

| corner | offset, ps | hysteresis, ps | receiver delay, ps | decision time, ps |
|---|---|---|---|---|
| tt | 0.51 | 0.375 | 30.7 | 58.9 |
| ss | 0.64 | 0.5 | 41.0 | 83.1 |
| ff | 0.39 | 0.25 | 23.5 | 43.0 |

The receiver adds 160, 268 and 104 fs of thermal jitter to the compared edge at tt, ss and ff
(noise bench in the same run), against 0.70, 1.30 and 0.44 ps for the whole edge path.

In the loop bench of that run no decision of the ten compared cycles went against its sign at any
corner, and the model's settling and peaks agreed with the transistors' within 7.6 and 13.6 %.

## 4. The loads of d and clk_ref, and the sense amplifier's wire

With the receiver the transistor run at ff stopped at 1.71 ns at its 2.9 ps step. The last
accepted point showed d falling by 0.48 V in one step: d had no load in the core deck besides the
bridge to the logic, and clk_ref carried 2 fF where its driver is sized for the logic's 20 fF
clock load. The core deck now loads d with 5 fF and clk_ref with 20 fF, as the quantizer's fits
always did. The loop bench at ff then stopped at 16.58 ns, with divs rising by 0.36 V and x1 of the
sense amplifier falling by 0.33 V in one step. The amplifier's internal nodes carried the
project's default 0.15 fF of wire. They now carry an estimate from their routing, 0.2 fF on x1, x2
and tail (shared diffusion of three devices, about 1 µm) and 0.3 fF on o1 and o2 (four gates and
three drains, about 1.5 µm), and the loop bench passed at ff (note "Largest step at ff: the loop
deck stops on a NaN inside the core").

The osc bench's power deck, which starts the core from nodesets on the buffers alone, then failed
its operating point at tt in the CI run on commit 49a400e. It now starts from the core's solved
operating point with the ring off, as the tuning runs do. It passed at tt in a run by hand and
in the CI run on commit 67d82e8 (4.43 mW, transistors).
