# Operating point at ff (-40 °C)

At ff the operating point of the oscillator deck and of the whole core failed with NaN on the
bias cell's nodes, although each block's own bench converged.

Cause: the ASAP7 models, run through OSDI, return NaN for some intermediate Newton points at
-40 °C. Two deck settings made it worse: the KLU solver (the oscillator deck at ff converged
without it and failed with it), and the interpolator and quantizer latches, whose nodes float
between off devices until the solution settles.

Fix: the benches use ngspice's default sparse solver. Every node carries a 1 GΩ shunt and each
self-biased buffer starts from a nodeset at vdd/2. Where the operating point still fails, the run
is repeated with a 100 MΩ shunt, which moves a buffer's bias by about 9 mV; the bench prints how
many runs needed it (`*_strong_shunt_runs`) and names their decks.

Later: the one deck that still needed the 100 MΩ rerun, the bias block fit, now starts from the
disabled state without an operating point (note "Bias fit: operating point at ss and ff, and the
planted DAC fault at ff"), and the rerun is removed from benches/spice.py. An operating point that
fails now fails its bench.
