# ngspice: abort on the last time point

Oscillator runs at some corners failed with "Timestep too small; time = 6.5e-09" where 6.5 ns was
the stop time, and ngspice exited 1 although every point had been written.

Cause: the last step before the stop time shrinks to about 1e-24 s in floating point. The run is
complete, but ngspice reports it as aborted.

Fix: model/spice.py accepts an abort whose time equals the stop time and still checks that the run
reached it; an abort at any earlier time fails the run as before (tests/test_spice.py).
