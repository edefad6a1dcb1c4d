# Model divider that loses its first edge after TRACK

## 1. What failed

The loop bench at ff stopped in the model's settling run with "no divider edge after the last
release in the placement run". The model's divider was released at 126.80 ns, and its first
CK_DIV edge came at 150.27 ns instead of about two nanoseconds after the release. The block fits
of that run gave the divider's first count as 6 periods, where earlier fits had used the model's
stand-in of 16.

## 2. Cause

The model's divider counts from the first ring edge after the REF edge, because the oscillator
model takes its origin from the phase held at that edge. The model's logic is clocked where the
reference crosses half its swing, 1.8 ns after the REF edge, and the divider runs only from the
logic's release. With a first count of 6, the first divider edge comes 7 periods (1.72 ns at
4.075 GHz) after the REF edge, before the release. The divider ignores an edge while it is held,
and the oscillator's level stays high, so no edge comes until the count wraps. On transistors the
count starts at the release itself, so the fitted count is right there.

## 3. Fix

For its own runs the loop bench lengthens the model's first count by the ring periods in the
1.8 ns delay, rounded up (8 at 4.075 GHz, benches/loop.py). The first divider edge then comes the
fitted count after the logic's release, within one ring period, as on transistors. The edge's
exact time does not enter the comparison, because both runs place their reference a measured
offset after their own first interpolator edge.

With this change, the model at ff was released at 110.80 ns in the probe and in each run, and
the loop bench at ff that followed kept the placement in every model run and compared its step
with the transistor run (settling 79.5 ns in the model, 78.1 ns on transistors).

The model's other users meet the same timing wherever the fitted first count is shorter than the
delay, as the note on the relock with the divider's measured first count describes for the wake
runs. The lasting fix belongs in the model, whose divider count should start at the logic's
release rather than at the REF edge before it.
