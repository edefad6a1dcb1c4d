# Logic drivers on the core's code pins

## 1. Design

The logic's code outputs leave the logic from DFFHQNx1_ASAP7_75t_R flops. The core and block decks give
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

The core decks of the loop bench's fits were run at tt with and without the drivers, from the same
tree (the decks of commit eb6708b, and the same decks with the drivers taken out and the sources on
the core's pins, transistors, 4 ps largest step, each from its own solved operating point, which
converged in both). The first is part 0 of the band table (bands 0 to 3 at fine codes 0 and 1023 in
one run), the second the settled ring at band 8 and fine code 100, as one code of the local fit.

| run | point | with drivers, GHz | without, GHz | change, ppm |
|---|---|---|---|---|
| band table, part 0 | band 0, fine 0 | 1.88497 | 1.88497 | 0.0 |
| | band 0, fine 1023 | 2.60715 | 2.60742 | -104.8 |
| | band 1, fine 0 | 2.38245 | 2.38240 | 18.9 |
| | band 1, fine 1023 | 3.02762 | 3.02774 | -37.7 |
| | band 2, fine 0 | 2.82399 | 2.82455 | -197.2 |
| | band 2, fine 1023 | 3.41079 | 3.41097 | -53.8 |
| | band 3, fine 0 | 3.22220 | 3.22232 | -37.8 |
| | band 3, fine 1023 | 3.76463 | 3.76471 | -19.2 |
| local fit, one code | band 8, fine 100 | 4.8812998 | 4.8812998 | 0.007 |

The settled ring does not see the drivers. The band table's points after the first move by up to
200 ppm, because each of them is measured 0.15 ns after a code change, in a short window of the
ring's settling, and the drivers deliver the change later and with slower edges. The band table
only chooses the band, and the local fit that the model takes runs one code a run. The band-table
part took 1.64 minutes of CPU with the drivers and 1.58 without, and the local code 6.03 and 5.38.

The block fits that the model and loop benches take were run at tt with the drivers
(`QUADCLOCK_WORKERS=1 python3 benches/block_fits.py --corner tt`, the same tree, transistors, 2.6
minutes of CPU, no rerun). They are listed below beside the CI run on commit b54b020, which had
200 Ω sources on the pins.

| figure | with drivers | CI run on commit b54b020 |
|---|---|---|
| divider clock to output, ps | 31.42 | 31.4 |
| retimer delay, ps | 24.26 | 24.3 |
| divider high share, least and largest, % | 35.54, 57.03 | 35.5, 57.0 |
| interpolator delay, ps | 183.2 | 183 |
| interpolator INL, largest, steps of T/64 | 0.102 | 0.102 |
| bias settling in the core, ns | 377.6 | 378 |
| rail pole after a fine-code step, GHz | 92.3 | 49.1 |

Every figure but the rail pole stayed where it was. The rail fit without the drivers, run from the
same tree with the drivers taken out, gave 49.09 GHz again (0.77 minutes of CPU), so the move comes
from the drivers. The fit times the step of b2 at the DAC's pin, and its time constant includes
the delay from that edge to the rail's response, so the pole it gives is a lower bound. Behind the
driver the pin's edge takes 4 ps from 10 to 90 %, against 12 ps behind the 200 Ω source, and it
reaches mid-swing 11 ps after the source does, so the DAC follows the pin's mid-swing sooner. The
step of the rail (46.1 against 45.8 µV) and the ring's frequency (4.0489 GHz) did not move. Both
time constants (1.7 and 3.2 ps) lie far under one ring period. The effect on the loop bench's ring
offset, which takes the pole through the model, has not been run.

Of the hand-written block benches, two ran at tt with the drivers (`python3 benches/spice.py run
benches/DECK.sp --corner tt`, the same tree, transistors). divider_duty (40 s of wall time) gave no
missing edge, no count error, a high share of 35.40 to 56.93 % and 35.06 ps from clock to output at
7.3 GHz. interpolator_codes (13.8 minutes) gave an INL of 0.079 steps and a DNL of 0.104 steps at
4.8 GHz, 0.054 and 0.058 at 2.8 GHz, and 179.9 ps of fixed delay. divider_count, ring_tune,
ring_dac_steps and retimer_timing have not been run with them.

The loop bench's transistor deck (every analog block on transistors, the logic and host through
d_cosim, the bridges on the drivers' inputs, 4 ps largest step) was run once at tt from preset
codes at band 5 and fine code 295.4, the band and code of the CI run's loop fit, started from the
operating point solved above. Its operating point converged, the logic wrote fine codes 304, 308
and 304 over the first reference cycles through the drivers, and the run reached its done signal
at 44.3 ns in 7.9 minutes. It was cut to two placed edges, too few for the bench's figures, so it
shows that the deck runs and no more. The loop bench itself has not been run with the drivers.

The osc bench at ff (`make osc CORNER=ff WORKERS=2` on commit d780e05, transistors) ran 4.9
minutes of wall time and 8.2 minutes of CPU with no rerun. It gave 2.300 to 8.499 GHz, a least band
overlap of 31.6 %, duty from 49.33 to 50.00 % and a worst quadrature error of 1.74 degrees, against
2.300, 8.500, 31.6, 49.3 to 50.0 and 1.97 in the CI run on commit b54b020 (the quadrature from new
mismatch draws, as at tt). No run at ss has been made with the drivers, and at ff only this one.
The note on the ff band table records that a stage whose output carries little but its own drains
stopped the ff runs' steps. The drivers' outputs carry the blocks' code inputs, and their first
stages a wire load of 0.15 fF and the gates of the output stage, so the loop bench at ff, whose
transistor run steps the fine code every reference cycle, is the run still to be made.
