# Bias: thermal noise of the gate-line filter resistor

The jitter estimate at 4 GHz, ratio 16, came to 9.8 ps at tt, 7.0 ps at ss and 12.9 ps at ff
against the specification's 5 ps, and the bias reference line alone gave 9.6, 6.7 and 12.7 ps of
it. Without the bias line the totals would be about 2.1 ps. The figures are estimates from
simulated sensitivities and device noise: benches/noise.py on transistors at each corner, then
model/noise_budget.py with a nominal loop (K_PQ 30/T, NORM from the measured K_DCO, two cycles of
delay, a 30 MHz rail pole).

The cause is the filter resistor Rfilt (52 kΩ at tt) between the output branch and the gate
line. The filter attenuates the noise of the reference branch above its corner near 0.3 MHz, but
the resistor's own thermal noise (about 29 nV/√Hz) reaches the gate line in full below the
corner. The band legs and the fine DAC turn it into about 1.1 nA/√Hz of current into the ring's
rail, and the ring converts that at 0.79 MHz/µA at tt (0.71 at ss, 0.82 at ff). This frequency
noise is white up to the corner, and the free-running phase noise it makes (about -43 dBc/Hz at
100 kHz and -74 dBc/Hz at 1 MHz at tt) is more than the loop can suppress inside its bandwidth
of about 2.7 MHz. With Rfilt left out, the rest of the bias line still gives about 2.5 ps at tt,
mostly from the reference core and the start-up sense leg, which stays on.

The fix is in the bias cell, which this revision does not change. Scaling the tt spectrum of the
bias line (an analysis of the same run, not a simulation of a changed cell) gives about 5.6 ps
for the bias line with the filter capacitor doubled, 3.6 ps with it 3.4 times larger and 2.5 ps
with it five times larger. Lowering the resistor with a larger capacitor for the same corner
helps less (about 3.8 ps at a tenth of the resistance). A larger capacitor lengthens the bias
settling, so the start-up switch must stay closed for longer and the cold-start budget must be
checked again. The jitter row stays open until the bias cell is changed and the noise bench is
rerun.
