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

@@RESULTS@@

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

@@OPEN@@
