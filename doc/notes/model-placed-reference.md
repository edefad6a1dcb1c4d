# Model that loses its placed reference after TRACK

## 1. What failed

The loop bench aims its reference on the model: the model is started from its own settled state
through TRACK, and its first reference edge after the divider's last release is placed so that
the first compared difference equals the settled one. In the runs below the model lost that
placement within a few reference cycles, so no phase step could be measured on it.

| run | what the model did after the placed edge |
|---|---|
| ss, no step, interpolator delay 293 ps (its block fit) | differences of 0, -220 and -288 ps in three cycles, back within 25 ps after about 100 ns |
| ss, no step, interpolator delay set to 183 ps | within 7 ps from the placed edge |
| tt, frequency write and phase step (plan run of the bench) | the logged lead jumped to 65537 at the placed edge, then a drift of 0.3 ring periods a cycle |
| tt, the same script with slightly other block figures | within 10 ps from the placed edge |

## 2. Cause

The placement was computed in a probe run and then applied to a second run, and two things made
the second run differ from the probe.

The model's reference then crossed half its swing midway between a reference edge and the next
one, and the logic's clock edge sits at that crossing. Moving a reference edge therefore moved the
logic's clock edge of the cycle before it. The placing rule picked the first reference edge no
earlier than 2 ns before the first divider edge, which was sometimes the first edge after the
divider's last release. The release itself happens on the logic's clock edge of the cycle before,
so in those runs the release moved with the placed edge (110.84 ns in the probe, 113.04 ns in the
run at ss). The placed edge then came about 2.2 ns early against the divider, a phase error of
about nine ring periods that the track gear follows at one step of T/64 a cycle, which is the
drift of 0.3 ring periods a cycle (the fraction of 16.3 left unmatched) seen at the placed edge.

When the rule picked the second edge after the release instead, the model kept one reference edge
between the release and the placed edge that the transistor run does not have, because the
transistor run's reference waits from the release until its placed edge.

## 3. Fix

The model's reference source now crosses half its swing a fixed 1.8 ns after each edge, so a
moved edge no longer moves the clock edge before it. The loop bench places the model's reference
by the transistor run's rule (benches/loop.py, TrackModel). The first reference edge after the
divider's last release is the placed edge, and it comes the set offset after the first
interpolator edge of the probe. No edge lies between the release and the placed edge.

Every placed model run is then measured again. Its last release must come at the same femtosecond
as in the probe, and its placed edge must follow the run's own first interpolator edge by the
offset to within 2 ps. A run that misses either fails the model's comparison, while the
transistor run's own figures are still reported.

## 4. Result

With the fix, the model kept its placement in every run of the loop bench at tt, ss and ff (aim, both
plan runs and the comparison with the transistor run). The last release came at 110.84 ns (110.80 ns at ff) in the
probe and in every run, and the model's phase deviation stayed within 0.3 ps (tt) and 0.7 ps (ss)
of its settled value over the six cycles before the phase step. The model at ss takes its
interpolator delay of 293 ps from the block fit, the case that failed before.
