# Step that compares the model with the transistor loop

## 1. Design

The transistor run's reference comes one tenth of a ring period late, times a scale of 0.8 of
either sign (about 20 ps at 4.075 GHz), from the first edge after the ten compared cycles on. The
run ends 26 reference cycles after that edge. The model runs the same host script from the same
state with the same placed reference and the same late edge, counted from its own placed edge.
Both runs are measured the same way: the ring's phase at each reference edge, less the cycles
that the ratio adds each reference cycle, less its mean over the six edges before the step. The
settling time is the time from the step until this deviation stays within 30 % of the phase step,
and the peak is its largest magnitude. The sign of the step is chosen on the model, which runs
both and keeps the one that settles first.

## 2. Why a phase step alone

A fraction write cannot be taken by the loop right after the ten compared cycles. The sequencer
handles a write only in TRACK, which starts at the divider's last release, and it first computes
the integrator's share of the step before the new ratio reaches the CK_DIV domain. A write made
before the ARM record is sent rides in that record, so the loop starts at the new ratio and sees
no step. The earliest step with a write is therefore about 18 cycles after the placed edge, eight
cycles after the ten compared ones.

The table below compares the two steps on the model at tt (block and tuning fits of a loop bench
run at tt, 4 ps largest step on transistors). The write is 1.17e-3 of the ratio (0.29 MHz), the
size that would cancel the slow mode of a phase step of a tenth of a period.

| phase step, ps | settling, phase step alone at placed edge + 10, ns | settling, write and phase step at placed edge + 18, ns |
|---|---|---|
| -24.5 | 104.5 | 107.3 |
| -19.6 | 96.8 | 97.9 |
| +19.6 | 94.9 | 91.3 |
| +24.5 | 103.8 | 90.1 |

With the write, the best step settles about 5 ns sooner, but it starts 32 ns later, so the phase
step alone ends the run about 27 ns sooner. The write alone moves the ring's phase by about 1 ps,
because the sequencer feeds its integrator share forward, so the comparison loses little without
it. The plain frequency step (loop-step) keeps the write.

## 3. Response window

The loop's response to a phase step is close to a first-order decay with a time constant of
about 20 reference cycles after three cycles of delay, so settling to 30 % takes about 24 cycles
at any step size between 20 and 30 ps. The window of 26 cycles (104 ns) holds the model's
settling at tt and ss (88.6 and 76.2 ns in the loop bench's comparison runs). A transistor loop
that settles more than about 15 % slower than the model at tt is not measured within it, and the
bench then prints no settling time for it, leaves out the comparison and says why. The window is
set by the CPU budget of the loop bench, as the note on the loop bench's cost describes.

In the loop bench at tt and ss the transistor loop had 45 % and 63 % of the step left at the end
of the window, so no comparison was made there. At ff both settled within it (78.1 ns on
transistors, 79.5 ns in the model). The note on the transistor loop's slower step
gives the runs.
