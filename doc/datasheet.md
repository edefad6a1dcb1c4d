# Hogback Quad Clock: datasheet

## 1. Description

Hogback Quad Clock makes 2.8 to 4.8 GHz in four quadrature phases from a 250 MHz reference for the
write clock and strobes of an LPDDR5X-class PHY. A four-stage current-starved ring is tuned by 16
bands and a 10-bit fine DAC. The loop's phase detector is a first-order 1-bit delta-sigma
frequency-to-digital converter whose fractional divider is a phase interpolator after a
multi-modulus divider. This revision is a first cut on the ASAP7 predictive models, simulated as
schematics with estimated wire loads. The sequencer, band search, gain trim, registers and standby
are not built yet, so the loop starts from preset codes.

## 2. Operating conditions

The conditions below are the corners of every bench.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20 % |
| ff | fast | 0.735 V | -40 °C | -20 % |

Mismatch is a threshold offset of 15 mV for a one-fin device, scaled by one over the square root
of the fin count, drawn with fixed seeds 1 to 20.

## 3. Analog core pins

The analog core (cells/core.sp, subcircuit quadclock_core) has the pins listed below. Every digital
input enters its block through an inverter of its own.

| pin | direction | function |
|---|---|---|
| vdd_bias, vdd_ring, vdd_dac, vdd_cbuf, vdd_obuf, vdd_div, vdd_ret, vdd_int, vdd_qnt | supply | one supply per block, 0.7 V |
| vss | supply | ground |
| en_bias | in | bias enable; the gate filter's start-up switch is timed inside the cell |
| en | in | ring enable; low holds the ring stopped with its rail at ground |
| band0..band3 | in | band code, 0 to 15 |
| t0..t14, b0..b5 | in | fine code: 15 thermometer cells of 64 units and binary cells of 1 to 32 units |
| rst | in | synchronous reset of the divider and retimer |
| m0..m4 | in | divider modulus, 8 to 31 |
| q0, q1, w0..w3 | in | interpolator quadrant and weight, latched at X5 |
| ref_in | in | 250 MHz reference |
| out0, out90, out180, out270 | out | the four phases, each for 20 fF |
| x0 | out | CK_DIV, the retimed divider edge that clocks the logic |
| d | out | quantizer decision, retimed on the falling reference edge |
| clk_ref | out | reference buffered for the logic |
| divout, c0 | out | divider output and buffered 0° phase, for benches |

## 4. Logic

The loop logic is SystemVerilog (rtl/), clocked by CK_DIV, with an asynchronous reset that loads
its presets. Its modules are listed below.

| module | function |
|---|---|
| fdc | phase accumulator in steps of T/64, MASH 1-1 with LSB dither on the 20-bit fraction, ±K_FB from D with no synchroniser, modulus and code out |
| loop_filter | phase error, proportional-integral filter (K_P 0.45, K_I 2^-8 at 0.4 MHz/LSB), gain normalisation, hold and preset |
| dco_control | first-order delta-sigma on the six fraction bits, thermometer decoder |
| gear_control | gear from the FDC's state, lock after 64 cycles in the window, loss of lock on a run of 32 equal decisions, 64 cycles outside the window or 64 cycles at a fine-code end |

## 5. Performance

The figures are given in the README's results table, each with the run that made it.
