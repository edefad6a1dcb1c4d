# Buffers: duty and spacing measured before the self-bias settled

The oscillator bench measured duty from 8 to 12 ns and quadrature spacing from 6 to 9 ns after
the ring's enable. At 4.8 GHz and tt the buffers' self-bias settles with a time constant of
3.5 ns (4.8 ns at ss), and the start of the ring steps it by tens of millivolts, so neither
window was settled. Runs of 24 ns at tt (2 ps largest step, outputs unloaded as in that bench)
gave the figures below.

The table compares each window with the last 4 ns of the long runs.

| figure, tt, 4.8 GHz | bench window | settled, 20 to 24 ns |
|---|---|---|
| duty of out0 without mismatch, % | 50.23 | 49.6 |
| spacing error of mismatch seed 17, degrees | 2.67 | 2.00 |
| spacing error of mismatch seed 9, degrees | 2.61 | 1.72 |

The spacing errors were high by 0.7 to 0.9 degrees and the duty by 0.6 %. At ss the old duty of
52.4 % became 50.8 % once settled and with the outputs loaded.

Fix: the duty and mismatch runs now start from a settled state. Each buffer's self-bias is moved
ahead to the level that its drift over a few periods points to, using the time constant fitted
at that code, and the measuring run checks that no buffer is left more than 0.5 mV from settled.

The same bench also left the four used outputs unloaded while their dummies carried 20 fF. They
now carry 20 fF as well.
