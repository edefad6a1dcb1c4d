# Planted circuit faults: runs of the faulty circuits stopped

## 1. What failed

In the CI run on commit b54b020 neither planted circuit fault was counted as caught. The
output-gate fault (tests/faults/osc_gate_pullups.patch) took duty_high to 66.9 % at tt and
75.0 % at ss, against at most 53 %, but at ff the osc bench's start-up run of the faulty circuit
stopped with "Timestep too small". The DAC fault (tests/faults/model_dac_fins.patch) took the cold
start to 26.0 µs at tt, against at most 20 µs, and left it at 12.7 µs at ss, and the model bench
then stopped in the faulty circuit's drift run at tt and in its rail fit at ff, each with "Timestep
too small". signoff counts a fault as caught only when its row has a value at every corner, so
both stand as listed misses in signoff/pending, and CI keeps running them.

## 2. Cause

Each stop is the time-step collapse of the note "Largest step at ff: the loop deck stops on a NaN
inside the core", met in a circuit that the benches were never tuned on. The DAC fault's threefold
fins also put the fine range at about six band steps, so its drift and rail runs sit far from the
codes the clean circuit uses. The output-gate fault was run by hand at ss only before it was
entered.

## 3. What is to be done

Each fault is to be run at every corner by itself before it enters the configuration again, and
changed where its runs stop, so that it fails its row at every corner and every run of the faulty
circuit ends. No bench is to be made to pass a run that stops.

## 4. The osc fault on the one-latch buffer

The output buffer's gate is now one latch (note "Output gate: one latch a buffer, dummies that
end at drive1"), and the osc fault is now tests/faults/osc_taper_pullups.patch: the pull-ups of
drive1 and drive2 with their fin counts (7 and 23) swapped. It was applied to a copy of commit
1f96538 and the osc bench run there at each corner (`QUADCLOCK_WORKERS=3 QUADCLOCK_CORNER=C python3
benches/bench.py osc`, transistors). The figures are listed below.

| corner | duty, lowest and highest, % | runs | CPU, minutes |
|---|---|---|---|
| tt | 57.6, 62.6 | every run ended | 6.3 |
| ss | 61.6, 68.1 | every run ended | 5.1 |
| ff | | the start from rest failed its operating point | 0.2 (wall) |

A block deck with one faulty buffer at 4.8 GHz gave 58.8 % at ff. The clean circuit's start from
rest at ff converges only by source stepping, after both gmin methods fail. The faulty start deck
at ff was copied and rerun by hand with other slips in the buffer's last three stages, each for
its operating point alone.

| slip in the copied deck | operating point |
|---|---|
| none (the clean buffer) | converged by source stepping |
| drive2's pull-up 7 fins, drive1's 7 | failed |
| drive2's pull-up 4 fins, the gate's pull-up 23 | failed |
| drive2's pull-up 12 fins, drive1's 7 | failed |
| the output's pull-up 28 fins | failed |
| the output stage's pull-up and pull-down swapped | failed |
| the output's pull-down 27 fins | converged, but duty at ff reached only 52.5 % on one buffer |
| the output's pull-down 12 or 17 fins | failed |

The osc fault therefore still stands as a listed miss. The start from rest at ff is to be made to
converge with margin (for example from the clean circuit's solved point rather than from
mid-supply nodesets) before the fault is changed again.
