# Reruns at half the step

## 1. Design

Every ngspice run of a bench goes through benches/spice.py. A run whose transient stopped on a
collapsed step ("Timestep too small") or on a NaN, before its stop time, is rerun once in the same
folder as NAME_half, with every transient line at half its largest step. The largest step is the
tmax of the .tran line, or its tstep where the line has no tmax, and tstep is lowered to the new
largest step where it lies above it. The rerun is printed as a note line ('# rerun: ...') with the
time the first run reached, and the bench prints `step_retries`, the number of reruns of the whole
bench (for example loop.step_retries under signoff).

A rerun that also stops fails the bench, with the rerun's deck, the time it reached and its log
named. No figure is taken from a run that did not reach its stop time.

A run whose operating point failed (ngspice's "Transient op failed" or "The operating point could
not be simulated successfully", after gmin and source stepping) is rerun once in the same folder as
NAME_shunt, at the same step, with the deck's node shunts (rshunt) lowered to 100 MΩ, the shunt
that the loop and tuning decks already use. It is counted in `step_retries` and printed in the same
way, and a deck with no rshunt above 100 MΩ fails at once. Section 4 gives the case that needed it.

## 2. What is not rerun

The cases below fail at once.

| end of the run | result |
|---|---|
| an error line besides the step message (syntax, missing vector, missing file) | fails, not rerun |
| non-zero exit with no step message | fails, not rerun |
| no `reached_ns` line, or a garbled log | fails as a short run, not rerun |
| no log after the run | fails, not rerun |
| a step message at the stop time itself | complete, as before |

A transient that reached less than its stop time with exit 0 and no message counts as a collapsed
step, because ngspice can end such a run that way. A deck whose largest step is a parameter
expression cannot be halved and fails with the transient line named.

## 3. Fault found in the judge

Before this change a log whose `reached_ns` read `nan` was taken as complete, because a NaN
compares false against the stop time. The judge now takes a NaN time as a run that stopped short.

## 4. Operating points that fail at ff

The model bench's drift runs (the oscillator from rest at the locked code, 5 °C below and above
the corner's temperature) failed their operating point at ff on the merged tree of this revision,
with the planted bias-filter fault applied (model bench at ff on a copy of commit 8b8ac10, which
changes only a capacitor and so leaves the operating point as the clean circuit's). The warm run
(-35 °C) failed dynamic gmin, true gmin and source stepping, then the transient's own operating
point, each time on a singular matrix at the internal drain node of a device in the output buffers'
gate (Nlp1) or in the dummies' gate-only loads. The cool run (-45 °C) converged. The same deck on
the tree before the one-latch gate (commit b78ffc3, with the old gate's flops) failed the same way,
first at a clock inverter of the old gate and, with the logic drivers replaced by plain
connections, at a node of a clock buffer. The locked code, which the
logic sets, moves with every change of the loop, so which deck fails is not stable.

The failing deck of commit 8b8ac10 was rerun by hand in copies, one change each:

| change | result |
|---|---|
| none | failed |
| latch holds without lp | failed |
| latch holds without lp and early | failed |
| no latch holds at all | failed |
| latch, drive and code nodes given nodesets at their levels | failed |
| logic drivers replaced by connections | failed |
| gminsteps=50 srcsteps=50 | failed |
| noopiter gminsteps=100 | failed |
| gmin 1e-10 | failed |
| rshunt 1e8 in place of 1e9 | converged, reached 2.1 ns |
| rshunt 1e7 | converged after failed stepping, reached 2.1 ns |

The rerun with 100 MΩ shunts is therefore taken for such a run. The shunt draws at most 7.4 nA from
a node at the supply. Against the buffers' 2.5 MΩ feedback resistor it lowers their self-biased
input by about 2.4 % (about 9 mV), where 1 GΩ lowers it by 0.25 %, so a figure from a rerun carries
that error and the rerun is counted. A structural cure (an
operating point that does not rest the self-biased chain at its trip point) is still open.
