# Hogback Quad Clock

Hogback Quad Clock is a fractional-N ring-oscillator clock synthesizer for the write clock and strobes
of an LPDDR5X-class DRAM interface PHY. From a 250 MHz reference it makes 2.8 to 4.8 GHz in four
quadrature phases. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5 % and
-40 to 125 °C.

The phase detector is a first-order 1-bit delta-sigma frequency-to-digital converter (FDC), as in
Talegaonkar et al., "A 5 GHz Digital Fractional-N PLL Using a 1-bit Delta-Sigma Frequency-to-Digital
Converter in 65 nm CMOS" (IEEE JSSC, 2017, Section II). Its fractional divider is a phase
interpolator placed after a multi-modulus divider. Each reference cycle the quantizer's decision D
adds ±K_FB interpolator steps straight into the phase accumulator, which sets the divider's modulus
and the interpolator's code for the next edge. The sum of D is the phase error, which a
proportional-integral filter turns into the oscillator's fine code.

The loop calibrates itself. After reset the sequencer waits for the bias, searches the band and
the fine code with a frequency counter, acquires through three gears, trims the loop gain from the
oscillator gain it measures and then tracks. Standby keeps the codes, and a wake presets the
integrator from the drift it measures. The four outputs are gated low until the loop first locks
in TRACK after a start or a wake, and again from the standby or sleep command. Registers, states
and modes are in the datasheet (doc/datasheet.md, section 4).

## 1. Block diagram

Blocks in capitals are transistor circuits (cells/), the others are SystemVerilog (rtl/).

```
 REF 250 MHz --> RECEIVER
                     |
                     v
                 QUANTIZER --D--> fdc --modulus--> DIVIDER (TSPC 2/3 chain, 8 to 31)
                     ^             |                    |
                     |             +--code--+           v
                INTERPOLATOR <-------------+---- RETIMER (X0..X5 on c0, c90, c180, c270)
                                                        ^
 BIAS --> FINE_DAC + band legs --> RING (8 phases) --> CLOCK_BUFFERs
                ^                        +-----------> OUTPUT_BUFFERs --> 0, 90, 180, 270 deg
                |                             ^ oe
   dco_control <-- loop_filter <-- D       sequencer, registers, freq_counter, gear_control
```

The ten leaf blocks are one subcircuit a file in cells/, and cells/core.sp connects them with wire
loads estimated by length. The logic is co-simulated in ngspice through d_cosim, built by Verilator.
The model (model/) is a phase-domain Verilog-A oscillator with behavioural divider, retimer,
interpolator and quantizer around the product logic, the loop equations and the noise budget. The
benches (benches/) are plain ngspice decks and the Python program that fills them in and measures
them.

## 2. Results

Each figure names the run that made it and whether it comes from transistors (schematic with
estimated wire loads), the model (the behavioural loop, fitted to transistor runs of the same
corner) or the logic alone. The limits are the specification's.

### 2.1 Rows of the specification

The table below gives every row at the three corners, from the run of `.ci/run` on commit 51c2b36
(a fresh clone with an empty HOME on eight cores, whole run 73.9 minutes). "osc" is the oscillator
bench, "modes" the modes bench, "model" the model bench, "loop" the loop bench and "logic" the
logic bench (benches/bench.py and benches/logic.py). Its verdict was SIGNOFF FAIL, for one cause: the pending row of the output-buffer fault still stood although that run caught the fault at every corner, and signoff fails a pending row under which nothing fails; the row has been removed since. Every row that is built passed at every corner (spec 32 of 35 items). The three rows of
the OpenROAD flow are not built and stand in signoff/pending. Of the planted faults the logic fault, the output-buffer fault (tests/faults/osc_taper_pullups.patch, duty_high) and the bias fault (tests/faults/model_bias_filter.patch, jitter) were caught at every corner. The DAC fault (tests/faults/model_dac_thermometer_fins.patch) is a listed miss, because at ff its model bench finds no code near 4 GHz (note "Planted circuit faults: runs of the faulty circuits stopped").

The logic rows hold at one corner, because the logic bench simulates none. A blank cell was not
run or not printed, and the reason stands in signoff/pending.

| row | figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, GHz | 1.889 | 1.602 | 2.300 | at most 2.8 | osc, transistors |
| range_high | highest frequency, GHz | 6.813 | 5.432 | 8.499 | at least 4.8 | osc, transistors |
| band_overlap | least band overlap over 2.8 to 4.8 GHz, % | 31.9 | 32.1 | 31.6 | at least 10 | osc, transistors |
| quadrature | worst phase spacing error over 20 seeds at 4.8 GHz, degrees | 2.74 | 3.57 | 2.23 | at most 5 | osc, transistors |
| duty_low | lowest duty of the four outputs, % | 50.6 | 51.3 | 49.3 | at least 47 | osc, transistors |
| duty_high | highest duty of the four outputs, % | 50.8 | 51.5 | 50.0 | at most 53 | osc, transistors |
| power | every transistor block at 4.8 GHz, mW | 4.22 |  |  | at most 30 (tt) | osc, transistors |
| bandwidth_low | least bandwidth after trim, both methods, MHz | 3.00 | 2.93 | 2.94 | at least 2.1 | model, model |
| bandwidth_high | largest bandwidth after trim, both methods, MHz | 3.10 | 3.06 | 3.05 | at most 3.9 | model, model |
| peaking | largest peaking after trim, dB | 0.71 | 0.72 | 0.72 | at most 2 | model, model |
| jitter | rms jitter, 10 kHz to 100 MHz, 4 GHz, ps | 1.93 | 1.73 | 2.22 | at most 5 | model, model (estimate) |
| relock | standby exit to lock, µs | 0.824 | 0.816 | 0.780 | at most 1 | model, model |
| cold_start | reset release to lock, µs | 13.30 | 13.51 | 13.72 | at most 20 | model, model |
| spur | largest fractional spur, dBc (stretch) | -50.8 | -49.1 | -49.2 | at most -35 | model, model |
| lock_typical, lock | lock from 0.1 % and 0.3 period error, ns | 224 | 256 | 224 | at most 1000 | loop, model (settling run) |
| hold_typical, hold | largest quantizer input difference, last 50 cycles, ps | 9.85 | 9.97 | 9.43 | at most 25 | loop, model (settling run) |
| count | division cycles with a wrong count | 0 | 0 | 0 | 0 | loop, transistors |
| sign | decisions against a difference over 2 ps at the quantizer's inputs | 0 | 0 | 0 | 0 | loop, transistors |
| agree_settling | settling, model against transistors, % | 1.3 | 2.1 | 16.1 | at most 20 | loop, model and transistors |
| agree_peak | larger error of the phase and frequency peaks, model against transistors, % | 1.9 | 3.5 | 5.0 | at most 20 | loop, model and transistors |
| transistor_in_lock (project) | largest quantizer input difference over the ten cycles, ps | 8.34 | 8.37 | 9.40 | at most 25 | loop, transistors |
| ring_offset_abs (project) | transistor ring's frequency error against the model's fit, ppm | 4.6 | 6.8 | 2.9 | at most 30 | loop, transistors and model fit |
| agree_sensitivity (project) | least move of the compared figures for K_DCO × 0.7 or × 1.3, % | 35.1 | 35.2 | 25.8 | at least 20 | loop, model |
| divider_high_least (project) | least high share of the divider output, % | 35.5 | 35.5 | 35.6 | at least 30 | model, transistors |
| divider_high_most (project) | largest high share of the divider output, % | 57.0 | 57.0 | 57.1 | at most 70 | model, transistors |
| stop_pulse (project) | shortest output pulse over a stop, % of the period | 49.2 | 48.6 | 49.9 | at least 40 | modes, transistors |
| start_pulse (project) | shortest output pulse over a start, % of the period | 49.2 | 48.7 | 49.9 | at least 40 | modes, transistors |
| divider_top_errors (project) | miscounted division cycles 5 % above the top band | 0 | 0 | 0 | 0 | modes, transistors |
| logic_failures | failed checks of the logic bench | 0 | | | 0 | logic, logic |
| logic_cases | cases run | 17 | | | at least 8 | logic, logic |
| logic_reset_unknowns | output bits unknown after reset, Icarus | 0 | | | 0 | logic, logic |
| route_violations, setup_slack, hold_slack | the logic through the OpenROAD flow | | | | 0, at least 0, at least 0 | not built |

Since the CI run on commit 34d964d the reference reaches the quantizer through a receiver that
copies the interpolator's output stage, so that both inputs rise alike at every corner (note
"Quantizer: balance point moved by unequal input edges"). The core deck loads clk_ref and d with
the logic's 20 fF and 5 fF, the sense amplifier's internal nodes carry wire loads estimated from
their routing, and the osc bench's power deck starts from the core's solved operating point.

### 2.2 The loop on transistors

The loop bench fits the whole core netlist at its own corner and step (a table of all 16 bands at
both ends of the fine range, a quadratic over three fine codes of the band that holds 4.075 GHz,
each code in its own run and measured on the settled ring from 24 to 32 ns, and the block figures
of the model bench, the parts side by side, every core run started from one solved operating
point), then runs the model from 0.1 % frequency and 0.3 period phase error until it settles
(lock_ns and hold_ps). The settled state (band, fine code with its fraction, NORM, accumulator
phase and error) is read back through the registers and loaded into the transistor run before the
TRACK command, with the gear held at track (GEAR_SET 0 and bit 2 of OVERRIDE). In the transistor
run every analog block is on transistors and the logic and host run through d_cosim. The bench's
Verilog places the reference a set offset after the first interpolator edge that follows the
divider's last release, and the offset is aimed on the model so that its first compared
difference equals the settled one. Ten reference cycles are then compared (count, sign and the
largest quantizer input difference, taken between div and the receiver's output refq).

After them the reference takes a frequency step with a phase step set against it, on the first edge
that follows a turn of D from -1 to +1: that edge comes a tenth of a ring period late (24.5 ps),
and every later period is longer by the phase step times the loop's slow pole (192 fs at every
corner in the CI run on commit b54b020), which hardly excites the slow mode. The transistor run
goes on for the model's planned settling time plus 20 %. The model runs the same script from the
same state with the same reference, finds its own step edge by the same rule, and runs again with
its K_DCO scaled by 0.7 and by 1.3. The transistor ring's frequency error against the model's fit
(ring_offset_ppm) is measured over the ten compared cycles at the fine codes the run applied, and
the model's step runs take it. Settling to 30 % of the phase step, the peak of the ring's phase and
the peak of its frequency over four cycles are compared (notes "Step that compares the model with
the transistor loop" and "Transistor ring off the model's fit before the step"). The largest step
is 4 ps at tt and ss and 2.9 ps at ff, the same in the fits and the transistor run (note "Largest
step at ff: the loop deck stops on a NaN inside the core", section 9). In the CI run on commit
b54b020 the transistor run at ff took 2.8 ps against fits at 2.9 ps, and as the ring's frequency
moves with the step, it ran 47.5 ppm off the fit, past the project row's 30 ppm. With the shared
step it ran 4.6, 6.8 and 2.9 ppm off at tt, ss and ff in the run of `.ci/run` on commit 51c2b36
(section 2.1). The model's step runs take the measured error, and the agreement rows hold there.
The table below is from the earlier run, before the shared step, the one-latch gate and the logic
drivers; section 2.1 gives the rows of the later one.

The figures of the step at every corner are listed below (loop bench in the CI run on commit
b54b020; the step's figures of transistors and model as named).

| figure | tt | ss | ff |
|---|---|---|---|
| ring's frequency error against the fit, ppm (transistors) | +5.3 | +12.1 | +47.5 |
| step edge after the placed edge, transistors and model | 14, 12 | 14, 12 | 17, 17 |
| period change set against the 24.5 ps phase step, fs | 192 | 192 | 192 |
| cycles kept after the step | 33 | 35 | 40 |
| wander before the step, transistors and model, ps | 1.46, 1.13 | 1.41, 1.04 | 3.09, 3.06 |
| settling to 30 %, transistors and model, ns | 86.0, 91.8 | 94.2, 100.2 | 106.9, 124.0 |
| phase peak, transistors and model, ps | 24.71, 25.06 | 24.66, 25.10 | 26.96, 27.25 |
| frequency peak, transistors and model, ppm | 418, 363 | 402, 345 | 408, 386 |
| settling, model with K_DCO × 0.7 and × 1.3, ns | 146.1, 76.2 | 151.5, 77.4 | 232.9, 91.5 |
| frequency peak, model with K_DCO × 0.7 and × 1.3, ppm | 275, 454 | 260, 469 | 238, 421 |
| gear changes after the placed edge, every run | 0 | 0 | 0 |
| settle_error_pct | 6.8 | 6.3 | 16.0 |
| peak_error_pct (phase, frequency) | 13.1 (1.4, 13.1) | 14.1 (1.8, 14.1) | 5.4 (1.1, 5.4) |
| agree_sensitivity_pct | 25.0 | 35.9 | 26.2 |

The step's deviation stood 15 to 29 times above the wander before it. One step resolves the loop
gain to about 10 %, because the loop answers it with two to three LSB of fine code: 21 runs of the
model alone at ff, from first offsets up to 1 ps and ring errors up to 10 ppm apart, gave settling
from 110.0 to 132.7 ns and frequency peaks from 337 to 426 ppm (note "Step that compares the model
with the transistor loop", section 6). In the CI run on
commit 34d964d, before the receiver, the quantizer's balance point in the core lay 1.5 to 3 ps off
its block fit at ss and ff, one decision at ss went against its sign and the comparison missed at
ff. The step comparison at tt is plotted in doc/plots/step_tt.png.

The plain frequency step (`make loop-step`) was started once at tt. Its fits took about 13
minutes, and its transistor run reached 217 ns of about 1035 ns before it was stopped to free the
machine, so it is not yet recorded at any corner.

The swap runs of the first loop, which put one block at a time on transistors beside the
behavioural oscillator, have served their purpose now that the transistor run holds lock at every
corner, and they are retired with their models.

### 2.3 The model

The model bench measures the blocks on transistors at its corner: the tuning of all 16 bands on
the core netlist, the delays of divider, retimer and interpolator, the interpolator's INL, the
quantizer's balance point, hysteresis and decision time, the rail's response to a fine-code step,
the bias settling, the ring's impulse sensitivity from 20 charge kicks and .noise of the ring,
bias, band-leg and DAC devices at the cycle's bias points. It then runs the loop in ngspice with a
phase-domain Verilog-A oscillator, the product logic and host through d_cosim, and behavioural
divider, retimer, interpolator and quantizer with the measured figures. Cold start is the worst of
ratios 11.2, 16, 19.2 and 14.7 from five start phases each. Relock is the worst of standby exits
at three ratios with a 10 °C temperature change in standby either way, whose drift the bench
measures on the oscillator at that corner (-3357 ppm per 10 °C at tt in the CI run on commit
b54b020). Bandwidth and peaking come by two methods at ratios 11.2, 16 and 19.2. The first is the
loop equations of the FDC paper (Section III-A) with K_DCO and NORM read from the model's logic
after its own trim and K_PQ from its decisions. The second is the same equations with the loop
gain fitted to the model's response to three reference phase tones of 4 ps at 1.5, 3 and 6 MHz.
The rows take the least and largest of both. The figures at tt are listed below (model bench at
tt in the CI run on commit b54b020, model).

| ratio | K_DCO from the trim, MHz/LSB | NORM | K_PQ T_DCO | equations, MHz | fitted to the tones, MHz | difference | peaking, dB |
|---|---|---|---|---|---|---|---|
| 11.2 | 0.630 | 163 | 43.7 | 3.026 | 2.981 | -1.5 % | 0.70 to 0.71 |
| 16 | 0.464 | 220 | 45.8 | 2.991 | 2.989 | -0.1 % | 0.70 |
| 19.2 | 0.414 | 247 | 44.2 | 3.009 | 2.984 | -0.8 % | 0.70 to 0.71 |

The jitter is an estimate from simulated sensitivities and device noise, summed over the sources
below at 4 GHz, ratio 16, 10 kHz to 100 MHz (model bench in the CI run on commit b54b020, model with
transistor sensitivities and device noise). The edge path's thermal term includes the reference
receiver.

| source, ps rms | ring | bias | band legs | fine DAC | FDC quantization | edge thermal | interpolator INL | modulator | code dither | reference | output buffer | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.37 | 0.97 | 0.55 | 0.24 | 0.69 | 0.15 | 0.02 | 0.09 | 0.12 | 0.07 | 0.18 | 1.93 |
| ss | 1.27 | 0.61 | 0.55 | 0.11 | 0.71 | 0.27 | 0.08 | 0.08 | 0.08 | 0.07 | 0.27 | 1.73 |
| ff | 1.37 | 1.45 | 0.55 | 0.27 | 0.68 | 0.09 | 0.02 | 0.09 | 0.19 | 0.07 | 0.14 | 2.21 |

The output buffer's term is the jitter of the buffer that each output passes after the ring. The
loop does not shape it, and it is added at the output outside the loop's transfers. The noise
bench drives one output buffer from the ring node's own waveform into its 20 fF pin load, with
en and oe high, and takes .noise with every node held at each stage's switching point, as for the
edge path. The stages give white jitter on every rising edge, of which the band holds a share of
(2 × 100 MHz / 4 GHz)^½. The noise of the AC-coupled input, which is mostly that of the 2.5 MΩ
feedback resistor and is flat up to about 25 MHz at tt, is integrated over the band as a
spectrum. The restorer's output is held while that noise is taken, which leaves out the duty's
feedback through the resistor. That feedback would lower the noise, so the term errs high. The
figures are listed below (the same runs, transistors).

| output buffer figure | tt | ss | ff |
|---|---|---|---|
| restorer, fs rms on each edge | 155 | 238 | 130 |
| first driver (drive1), fs rms on each edge | 48 | 85 | 29 |
| second driver (drive2), fs rms on each edge | 23 | 41 | 14 |
| output stage, fs rms on each edge | 12 | 21 | 8 |
| stages together, fs rms on each edge | 164 | 257 | 134 |
| coupled input, in the band, fs rms | 172 | 259 | 135 |
| output buffer, in the band, fs rms | 176 | 266 | 138 |
| CPU of its two decks, minutes | 0.008 | 0.008 | 0.006 |

The plots of doc/plots are drawn at tt from the files of one run by `make plots RUN=FOLDER`
(benches/plots.py, section 3). Each names in its footer the bench, the corner, the commit and
whether signoff started the run, with its source. The table below gives the files that each plot
reads from its bench's folder.

| plot | bench, source | files read |
|---|---|---|
| phase_noise_tt.png, phase noise and jitter by source and in total | model, model with transistor sensitivities and device noise | jitter_budget.csv, phase_noise.csv |
| lock_tt.png, lock transient of the settling run | loop, model | settling_edges.csv, settling_code.csv |
| tuning_tt.png, both ends of the fine range in every band | osc, transistors | tuning.csv |
| step_tt.png, the compared frequency step on one axis | loop, transistors and model | transistor_response.csv, model_response.csv |

The four plots were drawn by `make plots RUN=/tmp/ci3/build/signoff/quadclock/spec` from the CI
run on commit b54b020, whose fresh clone stood in /tmp/ci3.

### 2.4 The logic

The logic bench closes the loops around a behavioural core whose tuning tables for tt, ss and ff
(tests/cases/) were written by benches/tuning_tables.py from the osc bench's transistor figures.
Its 17 cases and their checks are listed in the datasheet (section 4.7). In the CI run on commit
b54b020 it gave 0 failures over 17 cases and 0 unknown output bits in the Icarus reset test, with
the logic driving the core's output enable (oe) and buffer hold (sleep), which the loop bench's
transistor run takes from the logic as well. The planted logic fault
(tests/faults/logic_trim_weight.patch, a gain trim that ignores the K_FB weight of each decision)
is a [[fault]] entry of the sign-off configuration that must fail logic_failures.

### 2.5 Blocks

The bias start-up bench (benches/bias_start.sp, transistors, 20 ps largest step) starts from the
disabled state and gives the time until the gate line stays within 1 mV, at both ends of the
temperature range at each process corner's supply. Each was run once with `python3
benches/spice.py run benches/bias_start.sp --corner C --temp T`.

| process | -40 °C | 25 °C | 125 °C | limit |
|---|---|---|---|---|
| tt, 0.700 V | 358 ns | 387 ns | 425 ns | 1 µs |
| ss, 0.665 V | 591 ns | | 669 ns | 1 µs |
| ff, 0.735 V | 212 ns | | 256 ns | 1 µs |

The block figures that the model takes, and the loop bench's fits, are listed below (model bench
and loop bench of the CI run on commit b54b020, transistors unless the model is named). The
quantizer's figures are differences at its inputs, div against the receiver's output, and its
decision time runs from the reference pin through the receiver.

| figure | tt | ss | ff |
|---|---|---|---|
| divider clock to output, ps | 31.4 | 42.3 | 24.0 |
| retimer delay, ps | 24.3 | 33.4 | 18.1 |
| interpolator delay, ps | 183 | 293 | 113 |
| interpolator INL, largest, steps of T/64 (block, ideal inputs) | 0.102 | 0.206 | 0.157 |
| receiver delay, ps | 30.7 | 41.0 | 23.5 |
| quantizer balance point, ps | 0.513 | 0.635 | 0.389 |
| quantizer hysteresis, ps | 0.375 | 0.500 | 0.250 |
| quantizer decision time for 1 ps, from the reference pin, ps | 58.9 | 83.1 | 43.1 |
| rail pole after a fine-code step, GHz | 49.1 | 13.8 | 20.9 |
| bias settling in the core, ns | 378 | 654 | 206 |
| frequency drift for +10 °C at the locked code, ppm | -3357 | -1940 | -2976 |
| K_PQ T_DCO at ratio 16 (model) | 45.8 | 43.9 | 47.2 |
| band of 4.075 GHz (loop fit) | 5 | 8 | 2 |
| fine code of 4.075 GHz (loop fit) | 295.4 | 475.0 | 811.8 |
| K_DCO at that code, MHz/LSB (loop fit) | 0.472 | 0.305 | 0.698 |

The interpolator's INL is also measured in the whole core, with the ring, clock buffers, divider,
retimer and interpolator on transistors, every code and code 0 after 63 at the band table's code
nearest 4 GHz (`make inl`, benches/interpolator_core.py). It costs 31 to 60 minutes of CPU a corner,
so it runs outside signoff, and the model takes the block figure above. Both are listed below (tt
from the model bench on commit f8650bb, which then measured it; ss from `make inl` on commit 5f761cc
and ff on commit b54b020, whose tree differed from it only in documents, tests and sign-off time-
outs; transistors). Note "Interpolator: INL in the core four times the block figure" gives the load
on x0 that set the first core figures and its repair.

| figure | tt | ss | ff |
|---|---|---|---|
| largest INL in the core, steps of T/64 | 0.152 | 0.243 | 0.113 |
| largest INL of the block, ideal inputs, steps of T/64 | 0.102 | 0.206 | 0.157 |
| largest difference of one code, core against block, steps | | 0.247 | 0.269 |
| largest spread of a code measured twice in the core, steps | 0.209 | 0.111 | 0.034 |
| largest offset of x1 to x4 from their quarter periods, ps | 0.57 | 0.77 | 0.45 |

### 2.6 Modes, the supply and the divider's top speed

The modes bench runs the oscillator at its own corner, as the osc bench does, and measures what
the modes and the supply ask of the core. The sleep and standby runs start from the core's solved
point with the ring at the code of 4.8 GHz and give each supply pin's current once the ring runs
(or, in sleep, with everything held). The stop gates the outputs of a settled ring, stops the ring
a nanosecond later and then holds the buffers, as the logic enters sleep. The start releases the
buffers, enables the ring with the gates shut and opens them once the buffers' bias has
recovered, as the logic opens them only at lock. In both, oe comes as the logic launches it: a
retimer flop on c0 and the core's CK_DIV driver make CK_DIV's edge, and a flop with the clock to Q
of the kit's Liberty drives oe through the kit cell's three-fin output stage into the line to the
four buffers (decks.oe_launch). The clock tree between CK_DIV and that flop is not yet built and
is left out. Each output is judged from oe's own edge. The pushing moves every supply pin of the
oscillator 10 mV either way at the code nearest 4 GHz. The divider counts every modulus from 8 to
31 with its clock 5 % above the highest frequency of the corner's tuning table. The figures are
listed below (modes bench in the CI run on commit b54b020, transistors).

| figure | tt | ss | ff | project row |
|---|---|---|---|---|
| supply current in sleep, µA | 594 | 506 | 803 | |
| of which the bias cell (vdd_bias), µA | 583 | 444 | 793 | |
| supply current in standby, µA | 5504 | 5577 | 5870 | |
| shortest output pulse over a stop, % of the period | 49.2 | 48.7 | 50.0 | stop_pulse, at least 40 |
| last output edge after the gate closed, periods | 1.93 | 1.94 | 1.92 | |
| shortest output pulse over a start, % of the period | 49.2 | 48.7 | 49.9 | start_pulse, at least 40 |
| first output edge after the gate opened, periods | 2.45 | 2.47 | 2.40 | |
| pushing at the code nearest 4 GHz, MHz/mV | +7.17 | +4.82 | +6.92 | |
| top of the tuning table, GHz | 6.814 | 5.432 | 8.500 | |
| divider's clock, GHz | 7.154 | 5.703 | 8.925 | |
| miscounted division cycles, moduli 8 to 31 | 0 | 0 | 0 | divider_top_errors, 0 |

In that CI run the modes bench at tt was stopped by signoff's time-out of 40 minutes during its
divider runs, so the two divider cells at tt come from the same bench at tt outside signoff
(`QUADCLOCK_WORKERS=2 QUADCLOCK_CORNER=tt python3 benches/bench.py modes` on commit 5f761cc,
transistors), whose other figures at tt equal those of the CI run. The bias cell keeps running in
sleep, so that a wake needs no bias start-up, and draws most of the sleep current. The pushing sets
the supply noise that the jitter row leaves room for (datasheet, section 3.1).

### 2.7 Run time

Every bench prints its own minutes. The table below gives each bench's wall time and CPU minutes
in the run of `.ci/run` on commit 51c2b36 (fresh clone, empty HOME, eight cores). signoff runs at
most eight bench jobs at once, and every ngspice process of every bench takes one of eight slots
(benches/spice.py), the loop bench at ff first. The planted faults then rerun the osc, model and
logic benches at every corner.

| bench | tt | ss | ff |
|---|---|---|---|
| osc, wall | 5.9 | 3.9 | 2.0 |
| osc, CPU | 7.5 | 6.4 | 4.9 |
| modes, wall | 27.8 | 28.0 | 14.2 |
| modes, CPU | 19.9 | 20.4 | 17.2 |
| model, wall | 20.9 | 21.2 | 22.2 |
| model, CPU | 11.5 | 11.5 | 14.8 |
| loop: fits, CPU | 23.8 | 20.6 | 29.8 |
| loop: transistor run, CPU | 36.5 | 36.6 | 48.4 |
| loop: whole bench, wall | 51.7 | 48.3 | 58.4 |
| reruns (step_retries) | 0 | 0 | 1 |

signoff's time-outs are 100, 45 and 40 minutes for the loop, model and modes benches, against the
walls above.

The whole of `.ci/run` took 73.9 minutes (its spec check 60.5 and its faults 12.3), within the 80
minutes it may take but past the 60 aimed at and far from the specification's aim of 30, and
this stands in signoff/pending (ci_run_time). The floor is the
loop bench at ff: its transistor run is one ngspice process of 230 ns at a 2.9 ps step (the
register writes and the logic's handover to CK_DIV, ten compared cycles, then the step and its
settling), which no number of cores shortens, and the faults' model benches run only after it.
The transistor decks cost CPU in proportion to their devices times their time points, switching
or not (note "Whole-core deck cost"). The one-latch output gate and the dummies that end at drive1
took 308 of the core's 1636 transistors out, and the logic drivers put 148 back (37 code pins).

## 3. Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of
the specification and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything failing is listed in signoff/pending, and the revision is not signed
off.

The make targets are listed below. WORKERS (by default the number of cores, as under signoff) sets
how many ngspice runs a bench may start at once. Whatever the workers, every ngspice process of
every bench on the machine first takes one of as many lock-file slots as there are cores, so the
benches that signoff starts side by side never run more ngspice processes than cores.

| command | what it does |
|---|---|
| `make test` | what CI runs: builds, unit and logic tests, `signoff run signoff/quadclock.toml`, and prints signoff/pending |
| `make osc CORNER=ss` | the oscillator bench at one corner |
| `make modes CORNER=ss` | pushing, sleep and standby currents, the outputs over a stop and a start, and the divider 5 % above the top band |
| `make inl CORNER=ss` | the interpolator's INL in the whole core beside its block figure (about 40 minutes of CPU, outside signoff) |
| `make model CORNER=ss` | block figures on transistors and the model's loop figures at one corner |
| `make loop CORNER=ss` | fits on the core, the model's settling run and the transistor run with its step |
| `make logic` | the logic bench and the reset test |
| `make loop-step CORNER=tt` | the plain frequency step, about 1 µs on transistors and in the model |
| `make loop-full` | the whole loop on transistors at tt from preset codes (hours) |
| `make lock` | the loop bench at tt and the plot of its settling run (build/plots/lock_tt.png) |
| `make blocks CORNER=tt` | every block deck in benches/ at one corner |
| `make plots RUN=build/signoff/quadclock/spec` | redraws the four plots of doc/plots at tt from one run |

Every bench of benches/bench.py (osc, modes, model, loop, inl and the long loop runs) writes run.txt into its
folder when it starts, with the bench, the corner, the commit (`git rev-parse --short HEAD`, with
-dirty when the tree has changes) and whether signoff started it. Under signoff each bench works
in build/signoff/quadclock/spec/BENCH/CORNER, and outside it in build/bench/BENCH-CORNER, so
RUN=build/bench draws from the benches last run by make. The plot script checks every file it
reads and writes no plot when run.txt or a data file is missing, garbled or older than run.txt.
`make plots` rewrites the files of doc/plots, and every other target writes only under build/.

A transient that stops on a collapsed step or a NaN before its stop time is rerun once, in its own
folder as NAME_half, at half its largest step, and a rerun that stops as well fails the bench
(note "Reruns at half the step"). Every bench prints the count of its reruns as `step_retries`.

The tools are those of this machine: ngspice 45 with d_cosim, Verilator 5, OpenVAF, Icarus Verilog
and Python 3 with NumPy (pytest for the tests, Matplotlib for the plots).

## 4. Open items

Every row of the specification not yet met, and every part not yet built, is listed with its
reason in signoff/pending, which CI prints.

- The logic's code outputs reach the core through copies of its flops' output stage in every
  core deck and block fit (note "Logic drivers on the core's code pins"). The noise bench's held
  and kicked decks and benches/buffer_ring.sp still take their static codes from sources behind
  200 Ω, and the enable, oe and sleep pins come from bridges alone.
- The ring drifts 391 MHz from -40 to 125 °C at a fixed code, past the fine range left after a
  band search (review findings L4 and L5), and the doubled wire loads and the corner crossings
  have not been run.
- The plain frequency step on transistors and the whole transistor loop from preset codes are
  not yet recorded.
- The OpenROAD flow of the logic and its planted fault are not built.
- The DAC fault (tests/faults/model_dac_thermometer_fins.patch) is a listed miss: at ff the noise
  search finds no code within 3 % of 4 GHz in the faulty circuit, so the model bench gives no
  value there (note "Planted circuit faults: runs of the faulty circuits stopped").
- .ci/run takes 73.9 minutes, within its 80 but past the 60 aimed at (section 2.7).
- Some operating points of the oscillator from rest fail at ff and converge only in the rerun
  with 100 MΩ node shunts (note "Reruns at half the step", section 4); a cure in the decks'
  starting state is still open.
- The one-latch output gate cuts the first pulse below 40 % for a rising oe within about 0.7 ps
  of its shutting edge at tt (note "Output gate: a rising oe at drive1's rise shortened the first
  pulse"), and the clock tree that sets oe's phase against the ring is not built.
