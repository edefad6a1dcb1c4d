# Ring: slow start-up

A one-fin gate drove 512 fins of start-up clamps, so at ss the ring started only near 3.5 ns and the
first duty and phase readings were taken on a ring that was still starting.

Fix: a tapered driver for the clamps, smaller clamps (64 fins) released about 0.5 ns after the band
legs turn on, and measurement windows that start after the buffers' self-bias has settled.
