# Relock from standby with a drifted ring

Waking from standby after the ring had drifted by 24 MHz took 1.016 µs to lock in the logic bench
(standby_wake_drift, tt, development table), against the specification's 1 µs, and 0.92 µs at
12 MHz.

Cause: the six search decisions are two cycles apart, and a drift of 6 steps of T/64 a cycle moved
the phase by about 70 steps while they ran. The widest gear then needed about 40 cycles to pull
the phase in before D showed the rising edge that starts the averaging window. The serial
arithmetic took another 46 cycles.

Fix: the search decisions are added on top of the widest gear's own feedback, so the drift is
followed while the phase is searched, and the arithmetic takes two bits a cycle with each step
started as the one before it ends. Relock took 0.73 µs with no drift and 0.73 to 0.82 µs with
drifts of ±12 and ±24 MHz in the same bench.
