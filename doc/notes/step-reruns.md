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
