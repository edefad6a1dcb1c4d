# Cost of the behavioural loop in ngspice

The first complete model deck took 7.3 s of CPU for 1.5 us of loop, which put a cold start at about
a minute and the whole bench far over its twelve minutes.

Cause: three things, each found by taking parts out of the deck. XSPICE loads every pair of ports of
a code-model instance in each Newton iteration, so one dac_bridge of 68 ports cost 39 us an
iteration against about 1 us for ten ports. Behavioural sources that summed the bridged bits cost
about 5 us an iteration. And every breakpoint makes ngspice restart from a step a tenth of the gap
to the next one: a reference pulse with a 1 fs flat top gave steps of 0.1 fs that took 22 steps
to grow back, and the one-picosecond bridge delays between a divider event and its response gave
another dozen steps.

Fix: the oscillator model returns its held phase as 18 bits to the library, which does the
comparison itself, so only the goal of the next divider event (6 bits), the fine code (10 bits)
and the band and enables go through dac bridges, in instances of at most ten ports. The model sums
the bits itself. The reference is a sawtooth that is at zero only at each REF edge, and the goal
and fine code bridges ramp in 200 ps. With a largest step of 400 ps a cold start of 13 us cost
about 7 s of CPU. The changes that then made the decisions independent of the time step (see the
note on the model's time step) raised that to 10 to 13 s, about 55 time points a reference cycle.
