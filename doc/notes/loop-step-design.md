# Step that compares the model with the transistor loop

## 1. Design

After the ten compared cycles the reference takes a frequency step with a phase step set against
it, made by the reference source alone. The edge that takes it comes a tenth of a ring period
late (24.539 ps at 4.075 GHz), and from that edge on every reference period is longer by
c = p s, where p is the phase step and s the loop's slow pole per reference cycle at the settled
K_DCO and NORM (benches/loop.py, loop_poles and period_change). A period change c is a ratio step
of c f, so this is the r = p s of step_plan, which leaves the phase error p exp(-fast t) in the
linear loop and hardly excites the slow mode. The change is rounded to 4 fs, so that each half
cycle stays a whole, even number of femtoseconds. At tt it was 284 fs.

The step lands on the first reference edge, at or after the tenth after the placed one, that
follows a turn of D from -1 to +1. The bench's Verilog samples D before each rising edge, where D
holds the decision of the edge before, and applies the step there. The model is deterministic, so
a model run of the same script without the step gives its step edge, and the step run then
places the step there. Both runs therefore step at the same state of the FDC, and each run's step
edge is printed (step_cycle, counted from the placed edge).

The gear is held at track in every compared run: the host script writes GEAR_SET with gear 0 and
OVERRIDE with bit 2, which selects GEAR_SET and freezes the gear, before TRACK. The bench prints
the gear changes of each run after the placed edge, from the loop trace of the transistor log
and from the model library's gear lines, and lists each change as a failure of the comparison.

The words of transistor_plan.hex that set the reference of a transistor run are listed below.

| word | name | meaning |
|---|---|---|
| 0 | setup_half_fs | half cycle of the reference during the register writes |
| 1 | link_half_fs | half cycle between the divider's first and last release |
| 2 | first_offset_fs | placed edge after the first interpolator edge |
| 3 | step_after | placed edges before the step may come, -1 for none |
| 4 | step_fraction | fraction whose arrival in the loop takes the step, -1 for none |
| 5 | step_shift_fs | delay of the step edge and every later one, never negative |
| 6 | step_half_fs | change of each half cycle from the step edge, even |
| 7 | step_turn | 1: the step waits for a turn of D from -1 to +1 |
| 8 | record_after | edges after the step edge before the run ends, 0 for none |
| 9 | done_after | placed edges before the run ends at the latest |
| 10 | closing word | 600d5e75 |

## 2. Figures

Both runs are measured the same way, from the ring's phase at each reference edge. The deviation
is that phase less the ratio's cycles, less its mean over the eight edges before the step, in
seconds. Its peak to peak over every edge before the step is the wander, and the step must stand
at least three times above it. The ring's frequency is the ring's cycles over four reference
cycles divided by the time between their edges, against the ratio times 250 MHz. A late edge
lengthens that time as much as it adds cycles, so the frequency shows the loop's answer and not
the injected step.

| figure | definition |
|---|---|
| settle_ns | time from the step edge until the deviation stays within 30 % of the phase step |
| phase_peak_ps | largest deviation from the step edge on |
| frequency_peak_ppm | largest frequency error over windows that end after the step edge |
| settle_error_pct | model against transistors, in percent of the transistor figure |
| peak_error_pct | the larger error of the phase peak and the frequency peak |
| agree_sensitivity_pct | for K_DCO scaled by 0.7 and by 1.3, the largest move of the three figures against the nominal model; the smaller of the two |

The transistor run is recorded for the model's plan settling time plus 20 %, the margin that
agree_settling allows, and two cycles. The model's runs go on for twice that, at least 72 cycles.

## 3. Sign and size

The sign of the period change is taken on the model, which runs both signs from the aimed state
and keeps the one with the smaller mean deviation over the last eight edges of a 72-cycle record.
Settling time is not the test: with the other sign the deviation crosses zero early, passes the
settling band sooner and then leaves a slow tail of the other sign.

The table below comes from development runs of the model on the revision of commit 7367b97, with
the stand-in block figures of benches/model_loop.py (NOMINAL) and a straight local fit of band 6
(3.7 to 4.2 GHz) at tt, from its own settled state. The comparison run took a first offset 1 ps
later and a ring error of 20 ppm, to show how far a small change of the start moves the figures.

| phase step | settling, kept sign (longer period) | other sign | comparison run | phase peak | frequency peak | wander, phase and frequency | sensitivity |
|---|---|---|---|---|---|---|---|
| 0.06 period, 14.7 ps | 140.1 ns | 287.1 ns | 179.8 ns | 15.8 ps | 177 ppm | 0.48 ps, 44 ppm | 36.2 % |
| 0.08 period, 19.6 ps | 151.5 ns | 77.0 ns | 165.0 ns | 20.9 ps | 231 ppm | 0.48 ps, 44 ppm | 34.7 % |
| 0.1 period, 24.5 ps | 152.1 ns | 80.2 ns | 154.1 ns | 26.1 ps | 299 ppm | 0.48 ps, 44 ppm | 24.8 % |

The longer period cancels the slow mode at every size. A tenth of a period is used: its
frequency peak stands 6.8 times above the frequency's wander, and its settling moved by 1.3 %
with the changed start, where the smallest step's moved by 28 %. With the gear held, a step of
6.4 interpolator steps no longer trips the widen rule.

## 4. Cost

The cancelled step settles to 30 % in about 36 cycles at the present gains (2.4 MHz), where a
phase step alone reaches 30 % in about 23 because its slow mode undershoots. In the loop bench at
tt (`make loop CORNER=tt WORKERS=4`, commit 7c51da6) the plan settled in 143.8 ns, the transistor
record after the step was 46 cycles and the whole transistor run 285 ns. It cost 42.7 minutes of
CPU (9.0 s a simulated nanosecond on a lightly loaded machine, against about 17 under CI's load),
and the bench took 49.4 minutes with 21.9 minutes of CPU for the fits. At ff's 2.9 ps step under
CI's load the same run would cost about 110 minutes. At 3 MHz the cancelled step is expected to
settle in about 24 cycles, which would shorten the record to about 31.

At the centred gain (K_P 148/256) the plans settled in 104.5, 106.2 and 126.1 ns at tt, ss and
ff, so the records after the step were 34, 34 and 40 cycles, and the transistor runs cost 39.7,
33.3 and 57.9 minutes of CPU in the CI run on commit 34d964d (the whole bench 49.5, 47.8 and
67.0 minutes).

## 5. Result at every corner

The CI run on commit 34d964d gave the comparison below (transistors and model as named).

| figure | tt | ss | ff |
|---|---|---|---|
| ring's error against the fit, ppm | -7.4 | +4.2 | -3.8 |
| settling, transistors and model, ns | 111.4, 109.7 | 107.0, 107.1 | 78.4, 95.6 |
| frequency peak, transistors and model, ppm | 360, 378 | 343, 404 | 458, 354 |
| settling, model at K_DCO × 1.3, ns | 75.0 | 76.0 | 69.5 |
| frequency peak, model at K_DCO × 1.3, ppm | 508 | 492 | 478 |
| settle_error_pct, peak_error_pct | 1.5, 5.2 | 0.1, 17.9 | 22.0, 22.8 |

With the ring at rest the settling agrees at tt and ss. At ff the transistor loop settles faster
and overshoots more in frequency than the model, near what the model gives with its K_DCO scaled by
1.3, so the loop gain on transistors is about a quarter above the model's there. At ss the
frequency peak is 15 % below the model's while the settling agrees. The ring's error is below 8 ppm
at every corner, so the rest state is not the cause. Nor is the fine code's gain: held codes 796,
812 and 828 of band 2 on the core at ff (tuning.core_frequency, 24 to 32 ns, 2.9 ps step,
transistors, run by hand on commit 0bc49ef) gave 4.06419, 4.07536 and 4.08651 GHz, a slope of 0.697
MHz/LSB against the local fit's 0.698 at 812. Not yet traced; the candidates left are the
quantizer's gain in the core, whose threshold after a run of equal decisions lies beyond the block
fit's (note "Quantizer: a wrong first decision in the transistor run at ss"), and the delays of the
divider path in the core against the block fits. Both can be measured on the core, the quantizer's
thresholds with the interpolator driving div.

## 6. The comparison with the reference receiver

The quantizer's balance point in the core moved with the corner by 1.5 to 3 ps against its block
fit, because the reference reached it with a fixed edge and div with the corner's (note
"Quantizer: balance point moved by unequal input edges"). A receiver now squares the reference
before the quantizer. The loop bench was then run by hand at each corner (`python3 benches/bench.py
loop`, two workers, transistors and model as named) on the commits given below.

| figure | tt | ss | ff |
|---|---|---|---|
| commit | 1432ac9 | 1432ac9 | a2b4fd1 with the wire loads of 49a400e |
| settling to 30 %, transistors and model, ns | 103.4, 111.3 | 98.9, 104.8 | 90.5, 97.7 |
| frequency peak, transistors and model, ppm | 366, 386 | 362, 421 | 459, 392 |
| wander before the step, transistors and model, ps | 1.31, 1.05 | 2.08, 0.90 | 1.58, 1.46 |
| settle_error_pct, peak_error_pct | 7.6, 5.3 | 6.0, 16.2 | 8.0, 14.7 |
| sign_errors | 0 | 0 | 0 |

At ff the run on commit a2b4fd1 stopped at 16.58 ns on a NaN inside the sense amplifier, and
commit 49a400e gave the amplifier's nodes the wire loads of their routing (note "Largest step at
ff: the loop deck stops on a NaN inside the core").

The block fits give the quantizer a hysteresis of 0.25 to 0.625 ps, which the model does not take.
A trial model whose balance point followed the last decision by that hysteresis (a change to the
sampler of model/blocks/phase_blocks.v, not kept) was run the same way (the transistor netlist of
commit a2b4fd1 at tt and ss, and with the wire loads of commit 49a400e at ff).

| figure, model with the hysteresis | tt | ss | ff |
|---|---|---|---|
| settling to 30 %, transistors and model, ns | 91.2, 106.7 | 100.4, 93.2 | 87.8, 108.3 |
| frequency peak, transistors and model, ppm | 432, 385 | 341, 418 | 411, 436 |
| wander before the step, transistors and model, ps | 1.24, 1.10 | 2.25, 1.46 | 2.12, 1.26 |
| settle_error_pct, peak_error_pct | 17.0, 11.0 | 7.2, 22.6 | 23.4, 6.1 |

The model's wander moved toward the transistors' at tt and ss and away at ff, and two figures
missed their 20 %, so the trial is not taken. The transistor runs of the two tables differ only in
the placing and the step edge that each model aimed, and their own figures moved by up to 12 %
(settling at tt 103.4 and 91.2 ns, frequency peak 366 and 432 ppm).

The model alone shows the same scatter. It was run 21 times at ff from the fits of the bench on
commit a2b4fd1, with the first offset moved by -1 to +1 ps and a ring error of -10, 0 and +10 ppm
(a scratch script around LoopBench.model_turn and model_step, not kept). Settling ranged from 110.0
to 132.7 ns, the frequency peak from 337 to 426 ppm (all but one from 337 to 378 ppm) and the phase
peak from 25.7 to 26.7 ps. The loop answers the 24.5 ps step with two to three LSB of fine code
(one LSB is 171 ppm at ff), and the limit cycle's phase at the step decides which cycles carry
them. One step therefore resolves the loop gain to about 10 %, half of the 20 % that
agree_settling and agree_peak allow.

The CI run on commit 67d82e8, with the receiver and the sense amplifier's wire loads at every
corner, gave settle_error_pct 7.6, 0.4 and 0.1 and peak_error_pct 2.8, 13.6 and 4.0 at tt, ss and
ff, and agree_sensitivity_pct 33.6, 35.1 and 34.9 (README section 2.2 lists the step's figures).
