# Bias: thermal noise of the gate-line filter resistor

## 1. What failed

The jitter estimate at 4 GHz, ratio 16, came to 9.8 ps at tt, 7.0 ps at ss and 12.9 ps at ff
against the specification's 5 ps, and the bias reference line alone gave 9.6, 6.7 and 12.7 ps of
it. The figures are estimates from simulated sensitivities and device noise (benches/noise.py on
transistors at each corner, then model/noise_budget.py with a nominal loop of K_PQ 30/T, NORM from
the measured K_DCO, two cycles of delay and a 30 MHz rail pole).

## 2. Cause

The filter resistor Rfilt (52 kΩ) between the output branch and the gate line, with 10 pF, put
the filter corner near 0.3 MHz. Below the corner the resistor's own thermal noise (about
29 nV/√Hz) reaches the gate line in full, and the band legs and the fine DAC turn it into current
into the ring's rail (about 40 mS of mirror transconductance at tt, 49 mS at ff). The frequency
noise this makes is white up to the corner, which lies inside the loop bandwidth of about 2.7 MHz,
so the loop suppresses it too little. The reference core and the start-up sense leg, which stays
partly on, gave about 2.5 ps more at tt through the same corner.

Above the corner the noise on the line falls as 4kT/(R (2πfC)²), so while the corner stays well
inside the loop bandwidth the jitter it causes scales as 1/(C √R), and the core's noise scales
with the corner frequency.

## 3. Fix

The filter capacitor was raised from 10 pF to 120 pF and Rfilt kept at 52 kΩ, which puts the
corner near 25 kHz. A larger resistor would need less capacitance, but the gate leakage of the
tuning array (0.5 to 3.8 nA over corners and temperature, from operating points of the held
oscillator deck) drops across it. At 52 kΩ the line sits at most about 0.2 mV off the output
branch, as before. The start-up switch was widened from 16 to 48 fins per device, so that the
diode's 1/gm rather than the switch sets the precharge of the larger capacitor, and its timer was
lengthened from 1 pF to 2.5 pF (release about 0.6 µs after enable at tt, 0.9 µs at ss).

The longer timer exposed a second fault, described in bias-timer-enable-sag.md, which was fixed
in the same change.

## 4. Results

The jitter estimate after the change is listed below by source. It comes from benches/noise.py at
each corner (transistors) and model/noise_budget.py with the same nominal loop as in section 1 and
the interpolator INL fitted at that corner. The edge path's thermal jitter is now measured
(674 fs at tt, 1268 fs at ss and 430 fs at ff, white a reference cycle) and included. Sources under
0.11 ps (interpolator INL, modulator, code dither, reference) are left out of the table but not out
of the total.

| corner | bias line, ps | ring, ps | band legs, ps | fine DAC, ps | FDC quantization, ps | edge path, ps | total, ps |
|---|---|---|---|---|---|---|---|
| tt | 1.12 | 1.66 | 0.64 | 0.28 | 0.90 | 0.12 | 2.31 |
| ss | 0.70 | 1.59 | 0.64 | 0.13 | 0.91 | 0.23 | 2.08 |
| ff | 1.68 | 1.68 | 0.64 | 0.31 | 0.91 | 0.08 | 2.64 |

With three cycles of loop delay instead of two the totals rise to 2.36, 2.13 and 2.69 ps, and with
K_PQ at 45/T they fall to 2.18, 1.94 and 2.53 ps.

Start-up was run on the start-up testbench (benches/bias_start.sp, transistors) at each process
corner and both temperature ends, from the disabled state. The gate line came within 1 mV of its
DC operating point 217 to 711 ns after enable, stood 0.30 to 0.46 mV from it at 1 µs, and moved by
at most 0.043 mV over the last microsecond of the run. These runs give the testbench's supply
nodes an initial value as well. Without it the run starts with the filter capacitor charged to the
supply and the line at twice the supply, which the disabled cell never holds, and with 120 pF that
start costs about a microsecond at ss. Supply power is unchanged (408 µW at tt).

The change leaves the cell's DC state as it was, so the reference current's drift over
temperature is unchanged. One band unit of the start-up testbench (operating points, tt) carried
208.96 µA at -40 °C and 204.41 µA at 125 °C before the change and 208.98 µA and 204.44 µA after
it, a fall of 2.2 % in both cases.

## 5. Remaining hazard

After the switch opens, the leakage offset of the line (0.08 mV at tt and 0.18 mV at ss and
125 °C in the held oscillator deck's operating point) now builds up with R C = 6 µs (9 µs at ss)
instead of 0.5 µs. With the array's transconductance and the ring's rail gain from the noise
bench, this is estimated to move the ring by 2.6 MHz at tt and 4 MHz at ss, slowly, during the
fine search, acquisition and gain trim. It was not simulated in a loop run, and the behavioural
model does not include it. The kick that switching the array couples into the line
(bias-line-kick.md) is smaller with 120 pF but recovers as slowly.
