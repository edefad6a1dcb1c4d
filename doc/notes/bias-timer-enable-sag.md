# Bias: start-up timer pulling the reference

With the start-up timer lengthened for the larger gate-line capacitor, the bias start-up testbench
(benches/bias_start.sp, transistors, tt at 125 °C) showed the output branch still moving by about
1 mV for several microseconds after enable. With the switch already open, the gate line then
followed with its 6 µs time constant and stood 1.4 mV off its operating point at 1 µs.

Cause: the timer resistor was driven from en_i, the enable that also drives the gates of the
start-up sense leg's weak stack. Its charging current (about 2 µA at first) dropped across the
one-fin enable inverter, so the weak stack's gate sagged and recovered as the timer charged. The
sense node sits near 0.31 V at 125 °C, so the injector is partly on and the sag moved the
reference. Holding the timer in reset removed the drift.

Fix: the timer resistor has its own inverter from en_b. The gate line then settled within 1 mV of
its operating point 443 ns after enable at tt and 125 °C, and 217 to 709 ns over the process
corners at both temperature ends.

The sense leg staying partly on is left as it is, because it sets part of the reference current
and its temperature drift. Its noise now passes the 25 kHz gate-line filter and adds about
0.15 ps at tt.
