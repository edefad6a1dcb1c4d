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
   dco_control <-- loop_filter <-- D          gear_control: gear and lock from the FDC's state
```

The nine leaf blocks are one subcircuit a file in cells/, and cells/core.sp connects them with wire
loads estimated by length. The logic is co-simulated in ngspice through d_cosim, built by Verilator.

## 2. Results

Each figure names the run that made it and whether it comes from transistors (schematic with
estimated wire loads), the behavioural loop (the model) or the logic alone. The limits are the
specification's.

The table below gives the rows of the specification at the three corners. "osc" is the oscillator
bench (bench.py osc), "settling" the loop bench's settling run and "transistor" its ten transistor
cycles (bench.py loop), all from the CI run of `signoff run` on this revision (commit 1bde4c0; `.ci/run` took 76 minutes
on eight cores, and its last line was SIGNOFF OPEN, so the revision is not signed off).

| row | figure | tt | ss | ff | limit | run, source |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, GHz | 1.892 | 1.601 | 2.308 | at most 2.8 | osc, transistors |
| range_high | highest frequency, GHz | 6.883 | 5.458 | 8.655 | at least 4.8 | osc, transistors |
| band_overlap | least overlap over 2.8 to 4.8 GHz, % | 31.5 | 31.8 | 31.0 | at least 10 | osc, transistors |
| duty_low, duty_high | duty of the four outputs at 2.8 and 4.8 GHz, % | 50.0 to 50.5 | 51.4 to 52.4 | 48.7 to 49.0 | 47 to 53 | osc, transistors |
| quadrature | worst spacing error over 20 seeds at 4.8 GHz, degrees | 2.67 | 3.09 | 2.05 | at most 5 | osc, transistors |
| power | every transistor block at 4.8 GHz, mW | 4.43 | | | at most 30 | osc, transistors |
| lock_typical, lock | lock time from 0.1 % and 0.3 period error, ns | 112.0 | 112.0 | 164.0 | at most 1000 | settling, model |
| hold_typical, hold | largest quantizer input difference, last 50 cycles, ps | 9.16 | 9.16 | 9.59 | at most 25 | settling, model |
| count | division cycles with a wrong count | 0 | 0 | 0 | 0 | transistor, transistors |
| sign | decisions against a difference over 2 ps | 0 | 0 | 0 | 0 | transistor, transistors |

Power leaves out the logic, whose power will come from the flow's report. At tt it splits into
the ring and band legs 2.79 mW, output buffers 0.75, bias 0.41, fine DAC 0.24, clock buffers 0.19,
retimer 0.015, interpolator 0.015, divider 0.014 and quantizer 0.001 mW (osc bench, power run,
transistors). Two runs of the osc bench needed the 100 MΩ shunt for their operating point (tt band
14 at fine code 0, and the ff power run); the bench names them in its log. The quadrature runs give
every transistor a threshold offset drawn by ngspice's agauss with fixed seeds 1 to 20 (σ of 15 mV
over the square root of its fin count), start from the operating point with the ring held, and are
measured from 6 to 9 ns, after the buffers' self-bias has settled.

The settling run has the behavioural oscillator fitted to the ring's tuning at that corner (band
search at one sixth of the fine range, then a quadratic fit of three fine codes), the behavioural
divider with the transistor divider's delay at that corner, and behavioural retimer, interpolator
and quantizer with nominal delays. The logic is the product RTL through d_cosim. The loop starts
0.1 % high in frequency and 0.3 period off in phase, in the widest gear, and runs 1.5 µs at 16.3
(4.075 GHz), whose interpolator code visits every quadrant. The transistor run has every analog
block on transistors and the logic through d_cosim; it starts at the settled fine code in the track
gear with the reference placed on an interpolator edge, and runs ten reference cycles.

The ten transistor cycles did not start in lock. The largest difference at the quantizer's inputs
was 304 ps at tt and 137 ps at ss (496 ps at ff), growing from the first cycle, so the ring on
the whole core runs off the frequency that the oscillator bench's fit gives for the preset code;
the likely cause is that the fit's oscillator has its clock phases loaded by lumped capacitors
while the core's clock buffers drive the real divider and retimer. Every decision had the sign of
its difference and every division the commanded count, but the run does not yet show the
transistor loop holding lock, which stays open in signoff/pending.

The fits that the loop bench made at each corner are listed below.

| corner | band | fine code for 4.075 GHz | K_DCO, MHz/LSB | divider delay, ps | run time, settling / transistor, min |
|---|---|---|---|---|---|
| tt | 5 | 272.4 | 0.474 | 33.8 | 1.8 / 55 (one rerun) |
| ss | 8 | 456.5 | 0.306 | 48.0 | 2.1 / 55 (one rerun) |
| ff | 2 | 797.9 | 0.698 | 24.4 | 1.9 / 62 (one rerun, 100 MΩ shunt) |

The block benches below were run once at each corner with `python3 model/spice.py run
benches/NAME.sp --corner C` (all transistors). They cover review findings R1, R3, R8 and R9.

| bench | figure | tt | ss | ff | target |
|---|---|---|---|---|---|
| interpolator_codes | INL over all 64 codes and both wraps, 4.8 / 2.8 GHz, steps of T/64 | 0.079 / 0.054 | 0.147 / 0.074 | 0.053 / 0.218 | under 1.5 |
| quantizer_balance | balance point, ps | +0.41 | +0.56 | +0.37 | within 2 |
| quantizer_balance | decision time for 1 ps, ps | 27 | 36 | 21 | under 2000 |
| bias_start | gate line within 1 mV after enable, ns | 217 | | | under 1000 |
| divider_count | count errors over 12 moduli changed 1.2 and 2.0 T after out | 0 | 0 | 0 | 0 |
| divider_count | clock to out, ps | 35.3 | 48.2 | 26.4 | |
| retimer_timing | X0 to X4 spacing error at 4.8 GHz, ps | 0.063 | 0.111 | 0.046 | |
| retimer_timing | worst setup margin of any hop, periods | 0.348 | 0.297 | 0.384 | |
| buffer_duty | duty over 2.8 and 4.8 GHz, 0.32 and 0.53 V swing, skewed edges, % | 48.8 to 51.3 | 48.4 to 51.7 | 49.2 to 51.1 | 47 to 53 |
| osc (bench.py) | clock-buffer swing on band 0, fine 0, V | 0.750 | 0.703 | 0.793 | full swing |

The bias figure at ss and ff was taken on an earlier revision of the bias cell and has not been
rerun. The ring's frequency at a fixed code falls by 391 MHz from -40 to 125 °C at tt
(benches/ring_tune.sp, transistors), which is listed as open.

The lock transient at tt (settling run) is in doc/plots/lock_tt.png and the tuning curves at tt
in doc/plots/tuning_tt.png.

## 3. Swapping blocks into the loop

The loop was first closed on behavioural blocks: a continuous-time Verilog-A oscillator
(model/va/ring_model.va) and a behavioural divider, retimer, interpolator and quantizer
(model/blocks/blocks_model.v), with the product logic. `make swaps` puts the blocks on transistors
one at a time from the quantizer back to the divider, at tt, 0.4 µs from the same preset codes,
with the oscillator still behavioural; the ten-cycle transistor run then has every block on
transistors.

The table below gives what was run. Swap 0 is the settling run of the loop bench. The later
swaps and the whole transistor loop cost about 20 µs of CPU a device and time step here, so a run
of 0.4 µs at a 1 ps step takes from half an hour (quantizer) to several hours (divider); they were
not run to the end in this revision.

| swap | blocks on transistors | lock, ns | hold, ps | run |
|---|---|---|---|---|
| 0 | none | 112.0 | 9.16 | settling run of the loop bench at tt, 1.5 µs, 1.8 min |
| 1 | quantizer | | | not run |
| 2 | quantizer, interpolator | | | not run |
| 3 | and retimer | | | not run |
| 4 | and divider | | | not run |
| whole | every analog block (`make loop-full`) | | | stopped, see below |

The whole loop on transistors at tt (`make loop-full`, 0.8 µs from 0.1 % and 0.3 period error)
was started once on this revision's first loop. Its first run reached 12.15 ns in 8.8 minutes and
stopped with an ngspice time-step abort at a reference edge, which led to the bench's rerun with
a different largest step and to more Newton iterations a time point. At that rate 0.8 µs takes
about nine hours. The second run was stopped after its tuning measurement to leave the machine to
CI. Both stay open in signoff/pending.

## 4. Use

The project needs the `signoff` command of this machine, which runs every bench at the corners of
the specification and judges each figure. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in signoff/pending.

| command | what it does |
|---|---|
| `make lock` | builds the logic and the oscillator model, runs the loop bench at tt and writes doc/plots/lock_loop-tt.png |
| `make test` | what CI runs: builds, unit and logic tests, `signoff run signoff/quadclock.toml`, and prints signoff/pending |
| `make osc CORNER=ss` | the oscillator bench at one corner |
| `make loop-full` | the whole loop on transistors at tt (hours) |
| `make swaps` | the loop with one more block on transistors each time |

The tools are those of this machine: ngspice 45 with d_cosim, Verilator 5, OpenVAF, Icarus Verilog
and Python 3 with NumPy (pytest for the tests, Matplotlib for the plots).

## 5. Open items

Every row of the specification not yet met, and every part not yet built, is listed with its
reason in signoff/pending, which CI prints. In short:

- The model bench is not built: bandwidth, peaking, jitter, relock, cold start, the fractional
  spur (a stretch row), and the agreement of the model with the transistor loop on a step.
- The logic bench around the model and the OpenROAD flow are not built, nor the sequencer, band
  search, gain trim, frequency counter, registers and standby.
- The four planted faults of the specification are not built.
- The ring drifts 391 MHz from -40 to 125 °C at a fixed code, past the fine range left after a
  band search, and K_DCO at ff (0.70 MHz/LSB near 4 GHz, 0.89 on band 0) is above the range the
  loop gains were checked for.
- The swap runs past the quantizer and the whole transistor loop have not run to the end; the
  doubled wire loads and the corner crossings have not been run.
- The second review's cases on 50 MHz frequency steps, loss of lock in the model, writes across
  bands and relock after drift in standby wait for the model bench and the sequencer.
