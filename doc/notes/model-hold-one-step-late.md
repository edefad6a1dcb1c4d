# Sampled phase held one step late

The phase-domain oscillator holds its phase at each REF edge. In the first runs about one held value
in six was the phase a tenth of a picosecond after the edge instead of at it, and the held values
of two runs with different largest steps differed by up to 0.014 cycles.

Cause: the hold switches on the reference voltage, which changes only between Newton iterations.
ngspice takes a time point as converged when its last two iterates agree within the tolerances, and
keeps the charges computed at the earlier of the two. With the default reltol of 1e-3 the phase
of a few hundred cycles passed that test in the iteration that still tracked, so the state kept was
the tracking one.

Fix: the model decks run with reltol 1e-10, vntol 1e-12 and abstol 1e-15, so a time point is
accepted only after an iteration in which the gate no longer changes. The truncation-error check
is switched off (trtol 1e9, and `set xtrtol` for the XSPICE devices) because every state of the
model is an integrator whose error is set by the largest step and the breakpoints. After the change
the held values at REF edges agreed with a closed-form solution to within the integration error of
the step used (2e-6 cycles at 1 ps, 2e-4 cycles at 20 ps over a 40 ns start-up of the rail).
