# Relock that fails with the divider's measured first count

## 1. What failed

The model bench's relock runs wake the loop after 60 REF cycles of standby with the oscillator
drifted by the change of 10 °C. With the divider's first count measured on transistors (6 periods
at tt, ss and ff) given to the model as it stood, the run at ratio 16 with the upward drift did
not lock within the 3 µs that the run allows after wake, at tt (+3408 ppm) and at ff
(+2995 ppm), so relock_us was printed as 2.97 µs, a lower bound. At ss the worst relock was
1.02 µs. With the model's former stand-in count of 16 the same runs locked in 0.74 to 0.84 µs.

## 2. Cause

The divider cell's first output comes 6 periods and its delay after the first clock edge that
follows its release, and the retimer launches X0 on the next edge (transistors, retimer deck of
the block fits). The model's divider counts from the first ring edge after the REF edge, but its
logic is clocked where the reference crosses half its swing, 1.8 ns after the REF edge, and the
divider runs only from that release. At 4 GHz a count of 6 puts the first X0 7 periods (1.75 ns)
after the REF edge, inside that delay. The edge is lost and the next one comes only when the count
wraps, so the loop starts its wake search from a phase error near 460 steps of T/64, which it
pulled in by about 5 steps a cycle. The note on the model divider that loses its first edge after
TRACK describes the same timing in the loop bench.

The table gives the relock runs at ratio 16 (model), rerun from the block figures, drift and trim
that the model bench printed at each corner, with the fitted count, the former stand-in and the
count lengthened as in section 3. The two drifts at ss come from two runs of the bench, on the
core and on the oscillator alone (see the note on the model bench's run time).

| corner | drift | count 6, µs | count 16, µs | count 14, µs |
|---|---|---|---|---|
| tt | +3408 ppm | no lock in 2.97 | 0.79 | |
| tt | -3408 ppm | 0.83 | 0.75 | |
| ss | +1929 ppm | 0.88 | 0.84 | |
| ss | -1929 ppm | 1.02 | 0.81 | |
| ss | +1982 ppm | | | 0.75 |
| ss | -1982 ppm | | | 0.88 |
| ff | +2995 ppm | no lock in 2.97 | 0.74 | 0.74 |
| ff | -2995 ppm | 0.89 | 0.74 | 0.74 |

## 3. Fix

The model bench lengthens the first count at each ratio by the ring periods in the 1.8 ns delay,
rounded up (8 at ratio 16, 6 at 11.2, 9 at 19.2), as the loop bench does for its own runs. The
first X0 then comes the fitted count after the logic's release, within one ring period, which is
where the cells put it after theirs. With it the model bench gave relock_us of 0.78, 0.82 and
0.86 µs at tt, ss and ff (model). The lasting fix belongs in the oscillator model, whose count
should start at the logic's release rather than at the REF edge before it, and both benches must then
pass the fitted count unchanged.
