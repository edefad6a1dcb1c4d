# ngspice: truncation error check idle on the ASAP7 devices

In the block fit runs every time step came out equal to the largest step allowed. In the
interpolator deck of block_fits.py at tt (transistors, cycles of four periods, largest step 2
ps), 33172 of 33186 steps were exactly 2 ps, through every edge. The accuracy of an edge then
depends on the largest step alone. Against the same deck at 1 ps, the interpolator's INL moved
by 0.057 steps of T/64 rms at 5 ps (trap), 0.034 at 5 ps (gear), 0.021 at 4 ps (trap) and 0.012
at 3 ps (trap). Largest steps of 10 to 20 ps stopped with "Timestep too small" at a source node
behind 100 or 200 Ω, with trap and with gear, and also with 100 Newton iterations a time point.
At ff (-40 °C) the divider deck stopped the same way at 5 ps and the interpolator deck at 5 ps
with gear, and both ran at 4 ps with trap.

Cause: ngspice bounds the charge error of a step by reltol times the larger of the charge and
chgtol, whose default is 1e-14 C. Every charge of these devices is far below that, so the error
check never rejects a step. With trap, the source nodes (time constants near 0.5 ps) also ring
from step to step once the step is much longer than their time constant.

What was done: decks whose edges follow each other closely run at a fixed largest step (retimer
3 ps, divider 4 ps, interpolator 4 ps, rail 2 ps). The interpolator's step was chosen against
its 1 ps run, the divider's is the longest tried that ran at ff, and the retimer's moved its
delays by under 0.05 ps against 2 ps at tt. Decks with long quiet stretches (quantizer, bias)
run with `chgtol=1e-18` and gear, so that the step shrinks on every edge and grows between them.
On the quantizer deck at tt (twelve reference cycles) this took 8.6 s of CPU against 60 s with
trap at a fixed 1 ps step. The twelve decisions were the same and the decision times agreed
within 0.1 ps, except at the two inputs within 1 ps of a threshold (36.3 against 34.4 ps, and
29.8 against 30.4 ps). On the bias deck at tt, with the bias cell as it was before its filter
capacitor grew, the settling time was 69.5 ns against 70.6 ns with a largest step ten times
shorter.
