# Transistor loop slower than the model after a phase step

## 1. What failed

At tt and ss the transistor loop did not settle to 30 % of the 19.6 ps phase step within the
26 reference cycles of the loop bench's record, while the model did so in 88.6 ns (tt) and
76.2 ns (ss). The settling and peak comparison could therefore not be made. Every other figure of
the runs passed (no count or sign error, largest quantizer input difference 9.2 ps at tt and
9.3 ps at ss over the ten compared cycles).

The table below gives the ring's phase deviation as a share of its value at the step, at the
step and 5 to 26 cycles later (loop bench at tt and ss, 4 ps largest step on transistors, model
from the same state, script and reference).

| run | 0 | 5 | 10 | 15 | 20 | 26 cycles |
|---|---|---|---|---|---|---|
| tt, transistors | 100 % | 104 % | 83 % | 68 % | 57 % | 45 % |
| tt, model | 100 % | 91 % | 64 % | 50 % | 35 % | 20 % |
| ss, transistors | 100 % | 105 % | 91 % | 82 % | 72 % | 63 % |
| ss, model | 100 % | 92 % | 69 % | 50 % | 27 % | 14 % |

## 2. Cause

The transistor loop was not at rest when the step came. Over the six cycles before the step its
deviation rose by 0.8 ps at tt and 3.2 ps at ss, where the model's stayed within 0.7 ps. The
logic's phase error in the transistor run at ss grew from 0 to 4 steps of T/64 over the ten
compared cycles. The transistor ring therefore runs slightly off the frequency that the model's
tuning fit gives for the settled fine code, and the loop's slow mode, which takes hundreds of
nanoseconds, is still taking up that offset when the step comes.

The model reproduces this when its oscillator is given the same kind of offset. The table below
comes from the model at ss (fits of the loop bench's ss run, the same state, script and +19.6 ps
step) with a constant relative frequency error added through the oscillator's drift input.

| frequency error | deviation before the step, ps | 0 | 5 | 10 | 15 | 20 | 26 cycles |
|---|---|---|---|---|---|---|---|
| none | 0.3 to -0.3 | 100 % | 92 % | 72 % | 57 % | 39 % | 25 % |
| 1e-4 | -0.9 to 1.1 | 100 % | 101 % | 83 % | 70 % | 57 % | 45 % |
| 2e-4 | -1.3 to 1.7 | 100 % | 104 % | 90 % | 78 % | 76 % | 69 % |
| 4e-4 | -3.2 to 3.2 | 100 % | 111 % | 106 % | 98 % | 92 % | 90 % |

An error of 2e-4 (0.02 %, about 0.8 MHz) gives the ss transistor run's ramp before the step and
its slow return within a few percent of the step. With 1e-4 the shares match those of the tt
transistor run to within 3 %, although the model ran at ss. The transistor
loop at tt also widened its gear from 0 to 1 at 102 ns, after eight equal decisions in a row.

The model's own settling time also moved with small changes of its start. The same step at ss
settled in 76.2 ns in the bench's comparison run, which takes the transistor run's measured first
offset, and in 97.8 ns with the offset aimed on the model.

At ff the transistor run was at rest before the step (its deviation within 0.5 ps over the six
cycles before it), and the two runs agreed: settling in 78.1 ns on transistors and 79.5 ns in the
model (1.7 %), peaks of 19.57 and 19.61 ps (loop bench at ff, 2.9 ps largest step).

## 3. Second attempt: the model given the ring's measured error

The loop bench now fits the transistor ring's constant frequency error on the model: the model
runs the transistor run's state, script and reference with no error and with 200 ppm, and the
error is the least-squares scale that takes its phase deviation over the six cycles before the
step onto the transistor run's (benches/loop.py, offset_fit). The model's comparison run takes that
error from its start.

Run: `make loop-settle CORNER=ss` (the loop bench with 26 cycles after the step; transistors at a
4 ps largest step; 51.7 minutes, 45.1 of them the transistor run's CPU), and the loop bench at tt
with three cycles after the step (27.5 minutes).

| corner | fitted error | peak, transistors | peak, model | peak error | left after 26 cycles, transistors | model |
|---|---|---|---|---|---|---|
| tt (3 cycles) | 395 ppm | 24.47 ps | 25.61 ps | 4.7 % | | |
| ss | 652 ppm | 26.42 ps | 26.67 ps | 0.9 % | 104.5 % | 119.6 % |

The fitted error is two to four times the one estimated before (section 2), and with it the model
follows the transistor run: over the six cycles before the step both rise by about 7 ps (1.4 ps a
cycle at ss), the peaks agree within 1 %, and 26 cycles after the step the two deviations are 20.5
and 23.5 ps. Neither run settles to 30 % of the step: the loop is still taking up the ring's
error of 0.065 % when the step comes, and the deviation that settling is judged against still
ramps. So agree_settling cannot be judged from this start either; attempt 2 of the row, not met.

## 4. Next steps

The comparison needs both runs to start from rest at their own frequency. Either the model is
given the transistor ring's frequency error through its drift input, estimated from the ten
compared cycles, or the transistor run starts from a state settled on transistors. A settling
time that moves by a fifth with the start also calls for the comparison to average over more
than one step. The second attempt above gave the model the ring's error; what stays is to start
both runs from rest, that is from a state settled on transistors, or to judge the step against a
second run without it from the same state, which doubles the transistor run.

## 5. Third attempt: the ring at rest and a step the loop answers

The local fit now measures the settled ring, the ring's error is measured at the codes the run
applied, and the compared step is a frequency step with a phase step set against it, taken on the
same state of the FDC in both runs with the gear held at track (notes "Transistor ring off the
model's fit before the step" and "Step that compares the model with the transistor loop"). In
the loop bench at tt (`make loop CORNER=tt WORKERS=4`, commit 7c51da6) the ring's error was
-12.8 ppm, and the two runs settled to 30 % of the step in 136.6 ns on transistors and 142.1 ns
in the model (4.0 %), with 19 % and 3 % of the step left at the ends of their records.
