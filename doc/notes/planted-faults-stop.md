# Planted circuit faults: runs of the faulty circuits stopped

## 1. What failed

In the CI run on commit b54b020 neither planted circuit fault was counted as caught. The
output-gate fault (tests/faults/osc_gate_pullups.patch) took duty_high to 66.9 % at tt and
75.0 % at ss, against at most 53 %, but at ff the osc bench's start-up run of the faulty circuit
stopped with "Timestep too small". The earlier DAC fault (three times the fins of every fine DAC
source device) took the cold start to 26.0 µs at tt, against at most 20 µs, and left it at
12.7 µs at ss, and the model bench then stopped in the faulty circuit's drift run at tt and in its
rail fit at ff, each with "Timestep too small". signoff counts a fault as caught only when its row
has a value at every corner, so both stood as listed misses in signoff/pending.

## 2. Cause

Each stop is the time-step collapse of the note "Largest step at ff: the loop deck stops on a NaN
inside the core", met in a circuit that the benches were never tuned on. The threefold fins also
put the fine range at about six band steps, so the drift and rail runs sat far from the codes the
clean circuit uses. At ss its K_DCO stayed inside the trim range of 0.2 to 1.3 MHz/LSB, so the
cold start still locked there. The output-gate fault was run by hand at ss only before it was
entered.

## 3. DAC fault replaced

The model bench takes the fine DAC from transistor runs in a few places: the ends of the fine
range of every band (codes 0 and 1023), the rail's response to a step of b2, the search for 4 GHz
and the noise runs there, and the drift runs at the locked code. The model's tuning is a straight line between the band's two ends, so a slip that
only reorders the weights inside the range (a non-monotonic fine code) moves no model row, and a
slip that moves the gain moves the fine span with it. A larger gain draws more rail current than
the clean circuit does at any code, which is where the threefold fins' runs stopped. A smaller gain
keeps the ring within currents that the clean circuit also draws. The logic's tuning tables
(osc bench, transistors, tests/cases) put K_DCO at the band that each cold-start ratio selects
between 0.25 MHz/LSB (ss, ratio 19.2) and 0.88 MHz/LSB (ff, ratio 11.2), so a fine gain below
about 30 % of its own leaves the trim range at one ratio or more at every corner. The spans then
no longer meet, and ratios whose target falls between two bands end in a band error.

Three slips were run in a copy of the worktree at commit 9cb4603 with the patch applied, one
corner at a time with two workers (`QUADCLOCK_WORKERS=2 QUADCLOCK_CORNER=C python3
benches/bench.py model`). The first put the source devices of the thermometer cells and of b5 to
b2 on the quarter gate line. Its model bench at tt ended after 7.4 minutes with "the time constant
lies at the end of the search range" in the rail fit, because the fit steps b2, whose step was
then a quarter of its size. The second, kept as tests/faults/model_dac_thermometer_fins.patch,
draws the source device of every thermometer cell with 4 fins instead of 16 and leaves the binary
cells as they are, so the rail fit's step of b2 keeps its size. The third drew the same devices
with 1 fin, and was run at ff only.

The model bench on the second slip is summarised below (model, with the band table, rail, bias
and noise runs on transistors of the faulty circuit). The HALT causes come from STATUS in the logs
of the cold runs, and the clean spans from the logic's tuning tables.

| figure | tt | ss | ff |
|---|---|---|---|
| every run ended with its figure | yes | yes | no, the noise search failed |
| exit code | 0 | 0 | 1 |
| cold_start, µs (limit at most 20) | 25.98 | 25.98 | not printed |
| ratios without lock | 11.2, 14.7, 16, 19.2 | 11.2, 14.7, 16, 19.2 | not run |
| HALT with a band error | 11.2, 19.2 | 11.2, 14.7, 19.2 | |
| HALT with a gain error, K_DCO read | 14.7, 16 (0.145 MHz/LSB at 16) | 16 (0.094 MHz/LSB) | |
| fine span of each band against the clean one, % | 30 to 32 | 29 to 33 | |
| gaps between adjacent bands' spans, MHz | 117 to 266 | 87 to 212 | |
| rail pole, GHz | 52.1 | 18.0 | 21.3 |
| wall minutes | 9.1 | 8.0 | 12.0 |
| CPU minutes | 12.7 | 11.0 | |

At tt the trim read 0.145 MHz/LSB at ratio 16, where the clean model bench read 0.464 (CI run on
commit b54b020). Every cold start ran for 26 µs without lock, and the bench takes that span as a
lower bound of the cold start. Because no ratio locked, the bench printed no bandwidth, peaking,
jitter, spur or relock, and ran neither the drift runs nor the loop runs behind those rows.

At ff the noise bench's search for 4 GHz picks its band as the band search does, at a quarter of
the fine range, and at ff 4 GHz lies only about 30 MHz above the lowest end of band 3. From the
tuning tables, with 30 % of the span band 3 already runs above 4 GHz at that point. Band 2 was
picked, the ring ran at 3.70 GHz at its top code, and the kicked run was rejected ("the kicked run
ran at 3.701 GHz, not within 3 % of 4 GHz"). The bench then ended with that failure and printed no
loop row. From the tuning tables band 3 is picked only when the span is under about 19 % of its
own. The third slip (1 fin, about 12 % by the count of fins, not measured) was run for that
reason, and its model bench at ff ended after 8.3 minutes with "the time constant lies at the end
of the search range" in the rail fit. Neither fin count that was run passes both fits at ff, and
2 and 3 fins were not run. The [[fault]] entry of the sign-off configuration is renamed
model_dac_thermometer_fins, with spec:cold_start as its row, and stays a listed miss.

## 4. What is to be done

Every slip that lowers the fine gain opens gaps between the bands, and at ff the noise search
then loses 4 GHz. A DAC fault that is caught at every corner must move a model row while every
frequency stays reachable, for example through the noise of the fine DAC or the bias into the
jitter row, and is still to be found and run at tt, ss and ff. The output-gate fault is still to
be run at every corner by itself and changed where its runs stop. No bench is to be made to pass a
run that stops. The DAC fault stays in the configuration as a listed miss, and section 6 gives the
fault that now moves a model row.

## 5. The osc fault on the one-latch buffer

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

The osc fault then stood as a listed miss. On commit 51c2b36 (the one-latch gate with the logic
drivers, the diffusion capacitance and the rerun of a failed operating point with 100 MΩ shunts)
the same patch was run again on a copy at every corner, one osc bench each (`QUADCLOCK_WORKERS=1
QUADCLOCK_CORNER=C python3 benches/bench.py osc`, transistors). Every run ended, none needed a
rerun, and duty_high failed at each corner, so the fault is now counted.

| corner | duty, lowest and highest, % | reruns |
|---|---|---|
| tt | 57.6, 62.6 | 0 |
| ss | 61.6, 68.1 | 0 |
| ff | 54.6, 58.8 | 0 |

The clean circuit's start from rest at ff converged only by source stepping in the runs on commit
1f96538, so it is still to be made to converge with margin (for example from the clean circuit's solved point rather than from
mid-supply nodesets).

## 6. A model fault in the bias: the gate-line filter's capacitor

The fault that moves a model row at every corner is tests/faults/model_bias_filter.patch: the bias
cell's gate-line filter capacitor entered as 1.2 pF in place of 120 pF. The filter's corner then
lies near 2.5 MHz, inside the loop bandwidth's reach, where the design puts it near 25 kHz (note
"Bias: thermal noise of the gate-line filter resistor"), and the jitter row takes it. Leaving the
operating point as it is, it keeps the drift and rail runs in their usual region, which the DAC's
gain slips did not. Two other values of the same slip were run first. Each figure below is the
model bench's (model with transistor sensitivities and device noise), run by hand with the patch
applied to a copy of the tree named, `QUADCLOCK_WORKERS=2 QUADCLOCK_CORNER=C python3
benches/bench.py model`.

| slip | tree | corner | jitter, ps (at most 5) | runs |
|---|---|---|---|---|
| 12 pF, one zero dropped | b78ffc3 | tt | 7.08 | every run ended |
| 12 pF | b78ffc3 | ss | 5.08 | every run ended |
| 12 pF | b78ffc3 | ff | 9.28 | the warm drift run failed its operating point |
| 120 fF, the unit's letter slipped | b78ffc3 | ss | 28.6 | every run ended |
| 120 fF | 3359c31 | tt | 33.2 | every run ended |
| 120 fF | 3359c31 | ff | | a block fit found only 2 edges, no value |
| 1.2 pF | 8b8ac10 | tt | 22.2 | every run ended |
| 1.2 pF | 8b8ac10 | ss | 17.9 | every run ended |
| 1.2 pF | 8b8ac10 | ff | 24.7 | the warm drift run failed its operating point |

12 pF fails at ss by only 1.5 %, and 120 fF leaves so little on the gate line that a fit at ff
lost the ring, so 1.2 pF is taken. The warm drift run's operating point at ff is the clean
circuit's, since a capacitor does not enter it, and is the case of the note "Reruns at half the
step", section 4, whose rerun with 100 MΩ shunts now serves it.
