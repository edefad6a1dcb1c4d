# Logic drivers on the core's code pins

## 1. Design

The logic's code outputs leave the logic from DFFHQNx1_ASAP7_75t_R flops. Every deck now gives
each of these pins a copy of that flop's last two stages (cells/logic_driver.sp), so that the core
sees the flop's source impedance and edges in place of an ideal source. The deck's source, or the
d_cosim dac bridge in the transistor run, drives the driver's input on the pin's own name (for
example m0), and the block takes the driver's output (m0_pin). The pair does not invert, so the
sources and the logic keep their levels.

The driver's devices copy the kit's netlist of the flop (asap7sc7p5t_28_R.sp, subcircuit
DFFHQNx1_ASAP7_75t_R), as listed below.

| driver device | copies | kit device | fins |
|---|---|---|---|
| Nn1, Np1 (first stage) | the master's inverter, which drives the slave node through a pass gate | MM6, MM7 | 1, 1 |
| Nn2, Np2 (output stage) | the output inverter on QN | MM24, MM25 | 3, 3 |

The drivers take their current from their own supply (vdd_logic, at vdd), so the blocks' supply
currents and the power figure keep the logic out.

## 2. Placement

The pins are the modulus m0 to m4, the interpolator code q0, q1 and w0 to w3, band0 to band3, the
thermometer bits t0 to t14, the binary bits b0 to b5, and the divider's reset rst. The decks that
carry the drivers are listed below. Static code sources in tuning decks come through drivers too,
with their inputs tied by the source, so every deck sees the same source impedance.

| deck | pins through drivers |
|---|---|
| core decks (decks.core_instance: tuning, band table, local fit, power, modes, transistor loop run, INL in the core) | every pin |
| oscillator deck (decks.osc_deck) | band, thermometer and binary bits |
| block fits: retimer, divider, interpolator, rail, bias (benches/block_fits.py) | the pins of each block |
| divider at its top speed (benches/divider_top.py) | rst, m0 to m4 |
| block benches divider_count, divider_duty, interpolator_codes, ring_tune, ring_dac_steps | the 200 Ω source resistor of each code pin replaced by a driver |
| block bench retimer_timing | rst; its modulus stays tied to two sources |

The enables, oe and sleep keep their bridges, and the noise bench's decks (noise_hold, noise_isf
and the edge decks of benches/noise.py) and buffer_ring have no drivers yet.

## 3. Results

The osc bench at tt (`make osc CORNER=tt WORKERS=2`, the benches and cells of commit eb6708b,
transistors) met every row with the drivers in place. It ran 10.5 minutes of wall time and 15.5
minutes of CPU, with no rerun.

| figure | with drivers | CI run on commit b54b020 |
|---|---|---|
| lowest frequency, GHz | 1.889 | 1.889 |
| highest frequency, GHz | 6.813 | 6.814 |
| least band overlap, % | 31.9 | 31.9 |
| worst quadrature error over 20 seeds, degrees | 2.07 | 2.40 |
| duty, lowest and highest, % | 50.66, 50.82 | 50.7, 50.8 |
| power of every transistor block, mW | 4.219 | 4.22 |

The quadrature figure comes from new mismatch draws, because each device of the netlist draws its
own offset in turn and the drivers' devices now stand among them. Its move is not a measure of the
drivers.
