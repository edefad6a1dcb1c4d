# ngspice: time-step collapse at the second reference edge

The transistor runs stopped with "Timestep too small ... timestep = 1.25e-24" at the second rising
reference edge after the loop started: at 12.153 ns in the first whole-loop run (reference from a
pulse source), and at 11.63 to 11.88 ns at all three corners in the ten-cycle runs (reference from
a bridge driven by the logic library). The first reference edge, one cycle earlier, passed each
time.

Cause: not found. The step collapses where the quantizer decides with its inputs within a few
picoseconds of each other, so the sense amplifier's regeneration is the likely place; 100 Newton
iterations a time point (`itl4=100`) did not prevent it.

Workaround: a run that aborts this way is repeated with a largest step of 0.97 ps instead of 1 ps
(1.94 ps instead of 2 ps in the oscillator bench). The repeated runs passed the same edge at every
corner where they were seen. The bench prints the number of such reruns (`*_step_retries`), names
their decks, and keeps the aborted log beside the rerun. Each rerun costs the run again, so the
cause is still to be found.
