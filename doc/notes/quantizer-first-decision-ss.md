# Quantizer: a wrong first decision in the transistor run at ss

## 1. What failed

In the CI run on commit 34d964d the loop bench's transistor run at ss decided 0 on the first
compared reference edge, where the divider edge led the reference by 3.32 ps at the quantizer's
pins (crossings at half the supply). The sign row counts a decision against a difference of more
than 2 ps, so sign_errors was 1 at ss (0 at tt). The other nine decisions of the ten compared
cycles followed their signs.

| compared edge | divider minus reference, ps | decision |
|---|---|---|
| 0 | -3.32 | 0 |
| 1 | -4.62 | 1 |
| 2 | -14.44 | 1 |
| 3 | -12.04 | 1 |
| 4 | +1.47 | 0 |

The first compared edge follows the handover, where the reference was held low for 6.4 ns after
its last link cycle and the quantizer's last decision was 0. With the loop gain of 148/256 the
model's settled state put that edge at -3.3 ps. With 115/256 (CI run on commit 6ec6d24) the same
rows passed at ss.

## 2. Cause, as far as it was traced

The block fits measure the quantizer with 20 ps edges behind 200 Ohm, and give thresholds of
+0.125 ps after a 1 and -1.125 ps after a 0 at ss (note "Quantizer: balance point follows the last
decision"). The voltages of ref_in and div from 20 to 47 ns of the transistor run were replayed
into the quantizer alone (ss header and cells of that run, ideal sources on both pins, from zero
with uic):

| divider minus reference at edge 0, ps | decisions of edges 0 to 3, 1 ps step | 4 ps step |
|---|---|---|
| -5.32 | 1 1 1 1 | 1 1 1 1 |
| -3.32 | 1 1 1 1 | 1 1 1 1 |
| -1.32 | 0 0 1 1 | 0 0 1 1 |
| +0.68 | 0 0 1 1 | |

So with the core's own edges (20 to 80 % rise 14 ps on div and 12 ps on ref_in at ss) the
threshold after a 0 lies between -3.3 and -1.3 ps, already beyond the block fit's -1.1 ps, and in
the core run itself it lies beyond -3.3 ps. The replay leaves out what drives the pins (the
interpolator and the 200 Ohm source) and samples the recorded waves at the run's time points, so
the last 1 to 2 ps are not accounted for. The integration step is not the cause (1 and 4 ps agree
in the replay).

The model takes the block fit's offset only and has no dead band at all, which is consistent with
the transistor run's larger wander before the step (2.56 ps against the model's 0.99 ps at ss in the
same run) and, in the loop bench at tt on commit 7c51da6, its longer limit cycle at rest (about 8
cycles against the model's 6, note "Transistor ring off the model's fit before the step").

## 3. Fix

The cause was found later: the reference reached the quantizer with its source's edge, which is the
same at every corner, while div comes from the interpolator's restoring stage, whose edge is slower
at ss (note "Quantizer: balance point moved by unequal input edges"). A receiver that copies the
interpolator's restoring stage now squares the reference before the quantizer, and the sign row is
judged on the differences at the quantizer's inputs. In the loop bench at ss (run by hand on
commit a2b4fd1, transistors) the first compared edge lay at -4.94 ps and was decided 1, and no
decision of the ten compared cycles went against its sign.

Runs: the CI run of `.ci/run` on commit 34d964d (loop bench at ss, transistors), and eight replay
decks of the quantizer alone built from its waves (transistors, not kept).
