# Transistor ring off the model's fit before the step

## 1. What failed

The loop bench gives the model the transistor ring's frequency error against the model's tuning
fit at the settled code (ring_offset_ppm). The CI run on commit 6ec6d24 printed 346, 652 and
159 ppm at tt, ss and ff. At ss that is two thirds of what the track gear follows at ratio 16
(one step of T/64 a cycle, about 980 ppm), so both runs were still taking the error up when the
step came, and neither settled inside its record (note "Transistor loop slower than the model
after a phase step").

## 2. Cause

The local fit took each code from 6 to 10.2 ns after the ring started, on the tail of the
buffers' self-bias, which settles with a time constant of about 3.5 ns at tt and 4.8 ns at ss.
The transistor run is compared 34 to 80 ns after its ring starts. The table below gives the
frequency of the open-loop core (band 5, tt) in windows after the ring's start against its
frequency from 20 to 30 ns, as measured on the project's decks for the review of the
self-calibrating loop (design review, finding N1).

| window after the ring's start | frequency against 20 to 30 ns |
|---|---|
| 2 to 6 ns | -876 to -898 ppm |
| 6 to 10.2 ns | -253 to -274 ppm |
| 10 to 14 ns | -37 to -78 ppm |
| later windows | within ±70 ppm |

The same review measured the other causes and the trial fit listed below.

| measurement | result |
|---|---|
| integration: every run at 2 ps instead of 4 ps | 316 ppm against 346 |
| fine code toggling at the reference rate | +14 ppm |
| reference running against held low | +9 ppm |
| settled windows of 4 to 6 ns | scatter of ±50 ppm |
| local fit from 24 to 32 ns, one trial at tt | -76 ppm against +346, fit code 295.03 against 297.95, transistor run in lock (worst difference 10.1 ps) |

The fit of the error itself added a second error. It scaled the model's response to a trial
error over the six edges before the step onto the transistor run's deviation. Once the two runs'
decisions part, their limit cycles sit at unrelated phases, and the fit reads the difference as a
frequency error. The model was run on its own with known errors to size this (model runs of the
loop bench's model with the fits of the loop bench run at tt on commit 7c51da6, errors of -60 to
+60 ppm in steps of 10 ppm, 42 cycles from the placed edge; the script was not kept). The
estimators compare as listed below.

| estimator of a known error | rms error | largest error |
|---|---|---|
| model fit over the six edges before the step (the earlier bench) | 22.3 ppm | 50.9 ppm |
| model fit over phase differences across eight cycles, ten edges | 14.9 ppm | 22.9 ppm |
| model fit over 24 edges | 9.7 ppm | 19.6 ppm |
| measured against the fit at the applied codes, ten cycles | 0.2 ppm | 0.3 ppm |

The model's decisions in these runs repeat every ten cycles (0111001110 then 0011001110), set by
the fraction 0.3 of ratio 16.3, so a window of eight cycles is not a whole period of them.

## 3. Fix

The local fit takes each code in its own run from 24 to 32 ns after the ring starts, five time
constants of the self-bias at ss, at the run's step, on the same core circuit as the transistor
run. Its frequency is the least-squares period through every edge of the eight clock phases in
the window, which averages the noise of the window's ends. The model bench shares no local fit
with the loop bench (it takes its tuning from the band table alone), so nothing changed there.

The ring's error is no longer fitted through the model. The logic prints every change of the
fine code it applies in the transistor run, and the bench compares the ring's cycles over the
ten compared cycles with the cycles that the local fit predicts for those codes through the
model's rail pole (benches/loop.py, ring_error). Both follow the same codes, so the estimate does
not depend on which decisions the loop took. The model's step runs take the error as a constant
from their start. Its magnitude is the project row ring_offset_abs, at most 30 ppm at every
corner.

## 4. Result

The figures below come from `make loop CORNER=tt WORKERS=4` on commit 7c51da6 (transistors, 4 ps
largest step, and the model for the comparison). ss and ff were not run.

| figure | tt |
|---|---|
| fine code of 4.075 GHz (local fit) | 294.97 |
| K_DCO at that code (local fit) | 0.472 MHz/LSB |
| ring_offset_ppm | -12.8 |
| ring_offset_abs_ppm, at most 30 | 12.8 |
| settle_error_pct, at most 20 | 4.0 |
| largest quantizer input difference over the ten cycles | 10.8 ps |

The fit's code agrees with the trial's 295.03 within 0.06 LSB (about 7 ppm), and the ring's
error fell from 346 to 12.8 ppm.

In the CI run on commit 34d964d, at the centred loop gain, the ring's error was -7.4, +4.2 and
-3.8 ppm at tt, ss and ff, inside the 30 ppm of the project row ring_offset_abs at every corner
(loop bench, transistors against the model's fit).

## 5. What stays open

The transistor FDC and the model's do not cycle alike at rest. Over the 16 cycles before the step
the transistor run decided 1111000011100001, runs of three and four, while the model from the same
state decided 11100011100011001110, runs of two and three. Its deviation wandered 2.36 ps peak to
peak against the model's 1.32 ps. The step's figures still agreed within 4 %, but a longer limit
cycle on transistors points to a lower quantizer gain or a longer delay in the FDC's own loop than
the model holds, and it has not been traced. The quantizer's threshold after a run of equal
decisions lies beyond the block fit's in the core (note "Quantizer: a wrong first decision in the
transistor run at ss"), which fits a longer limit cycle.
