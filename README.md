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
integrator from the drift it measures. Registers, states and modes are in the datasheet
(doc/datasheet.md, section 4).

## 1. Block diagram

Blocks in capitals are transistor circuits (cells/), the others are SystemVerilog (rtl/).

```
 REF 250 MHz --> QUANTIZER --D--> fdc --modulus--> DIVIDER (TSPC 2/3 chain, 8 to 31)
                     ^             |                    |
                     |             +--code--+           v
                INTERPOLATOR <-------------+---- RETIMER (X0..X5 on c0, c90, c180, c270)
                                                        ^
 BIAS --> FINE_DAC + band legs --> RING (8 phases) --> CLOCK_BUFFERs
                ^                        +-----------> OUTPUT_BUFFERs --> 0, 90, 180, 270 deg
                |
   dco_control <-- loop_filter <-- D       sequencer, registers, freq_counter, gear_control
```

The nine leaf blocks are one subcircuit a file in cells/, and cells/core.sp connects them with wire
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

The table below gives every row at the three corners, from the CI run of `signoff run` on this
revision. "osc" is the oscillator bench, "model" the model bench, "loop" the loop bench and
"logic" the logic bench (benches/bench.py and benches/logic.py). @@CIRUN@@

@@ROWS@@

### 2.2 The loop on transistors

The loop bench fits the whole core netlist at its own corner and step (a table of all 16 bands at
both ends of the fine range, a quadratic over three fine codes of the band that holds 4.075 GHz,
and the block figures of the model bench), then runs the model from 0.1 % frequency and 0.3
period phase error until it settles (lock_ns and hold_ps). The settled state (band, fine code with
its fraction, gear, NORM, accumulator phase and error) is read back through the registers and
loaded into the transistor run before the TRACK command. In the transistor run every analog block
is on transistors and the logic and host run through d_cosim. The bench's Verilog places the
reference a set offset after the first interpolator edge that follows the divider's last
release, and the offset is aimed on the model so that its first compared difference equals the
settled one. Ten reference cycles are then compared (count, sign and the largest quantizer input
difference), and a reference phase step of about 19.6 ps follows at once. The model runs the same
script from the same state with the same reference, and the peaks of the two responses are
compared. The largest step is 4 ps at tt and ss and 2.9 ps at ff (note "Largest time step of the
transistor runs"), and no deck is rerun.

The transistor loop settles more slowly than the model after the step. In the development runs of
the loop bench with 26 cycles after the step, 45 % (tt) and 63 % (ss) of the step was left at the
end of the record, where the model settled to 30 % in 89 and 76 ns. At ff both settled, in 78.1
and 79.5 ns (1.7 % apart). The transistor ring runs 0.01 to 0.02 % off the model's settled fine
code, and the model reproduces the ss response when it is given that offset (note "Transistor
loop slower than the model after a phase step"). A settled record costs over an hour a corner, so
the CI run keeps six cycles after the step, enough for the peak, and agree_settling stays open.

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
measures on the oscillator at that corner (-3357 ppm per 10 °C at tt). Bandwidth and peaking come
from the loop equations of the FDC paper (Section III-A) with K_DCO and NORM read from the model's
logic after its own trim and K_PQ from its decisions, checked against the model's step response.
The jitter is an estimate from simulated sensitivities and device noise, summed over the sources
below at 4 GHz, ratio 16, 10 kHz to 100 MHz (model bench at tt).

| source | ring | bias | band legs | fine DAC | FDC quantization | edge thermal | interpolator INL | modulator | code dither | reference | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| jitter, ps rms | 1.53 | 1.11 | 0.62 | 0.27 | 0.61 | 0.12 | 0.02 | 0.07 | 0.12 | 0.06 | 2.11 |

The phase noise by source at tt is in doc/plots/phase_noise_tt.png, the lock transient of the loop
bench's settling run at tt in doc/plots/lock_tt.png and the tuning curves at tt (osc bench) in
doc/plots/tuning_tt.png.

### 2.4 The logic

The logic bench closes the loops around a behavioural core whose tuning tables for tt, ss and ff
(tests/cases/) were written by benches/tuning_tables.py from the osc bench's transistor figures.
Its 17 cases and their checks are listed in the datasheet (section 4.7). It gave 0 failures over
17 cases and 0 unknown output bits in the Icarus reset test. The planted logic fault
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

@@BLOCKS@@

### 2.6 Run time

@@TIME@@

## 3. Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of
the specification and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything failing is listed in signoff/pending, and the revision is not signed
off.

The make targets are listed below. Outside signoff, WORKERS (default 4) sets how many ngspice runs
a bench may start at once; under signoff every bench runs one at a time.

| command | what it does |
|---|---|
| `make test` | what CI runs: builds, unit and logic tests, `signoff run signoff/quadclock.toml`, and prints signoff/pending |
| `make osc CORNER=ss` | the oscillator bench at one corner |
| `make model CORNER=ss` | block figures on transistors and the model's loop figures at one corner |
| `make loop CORNER=ss` | fits on the core, the model's settling run and the transistor run with its step |
| `make logic` | the logic bench and the reset test |
| `make loop-step CORNER=tt` | the plain frequency step, about 1 µs on transistors and in the model |
| `make loop-full` | the whole loop on transistors at tt from preset codes (hours) |
| `make lock` | the loop bench at tt and the plot of its settling run |
| `make blocks CORNER=tt` | every block deck in benches/ at one corner |

The tools are those of this machine: ngspice 45 with d_cosim, Verilator 5, OpenVAF, Icarus Verilog
and Python 3 with NumPy (pytest for the tests, Matplotlib for the plots).

## 4. Open items

Every row of the specification not yet met, and every part not yet built, is listed with its
reason in signoff/pending, which CI prints.

- agree_settling: the transistor loop settles more slowly than the model after the same phase
  step at tt and ss, because the model is not yet started at the ring's measured frequency.
- CI takes more than its hour: the loop bench costs 40 to 50 CPU minutes a corner, and the model
  bench reruns after it as the planted circuit fault.
- The ring drifts 391 MHz from -40 to 125 °C at a fixed code, past the fine range left after a
  band search (review findings L4 and L5), and the doubled wire loads and the corner crossings
  have not been run.
- The plain frequency step on transistors and the whole transistor loop from preset codes are
  not yet recorded.
- The OpenROAD flow of the logic, its planted fault and the osc bench's planted circuit fault are
  not built.
