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

RESULTS_TABLE

## 3. Swapping blocks into the loop

The loop was first closed on behavioural blocks: a continuous-time Verilog-A oscillator
(model/va/ring_model.va) and a behavioural divider, retimer, interpolator and quantizer
(model/blocks/blocks_model.v), with the product logic. The blocks were then put on transistors
one at a time (`make swaps`, at tt, 0.8 µs from the same preset codes).

SWAP_TABLE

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

PENDING_TEXT
