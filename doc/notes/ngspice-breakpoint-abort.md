# ngspice: time-step collapse at a reference edge

## 1. What failed

Every transistor loop run with a largest step of 1 ps stopped with "Timestep too small ... timestep =
1.25e-24" at the second rising reference edge after the loop started, at all three corners. The
bench reran each such deck with a 0.97 ps step, which doubled the cost of every transistor run.

## 2. Cause

The abort is an event landing one rounding error after an accepted time point. ngspice takes the
event's time as the end of the next step, so the step is a few times 1e-24 s. That is below the
minimum step of 1e-11 times the largest step (1e-23 s at 1 ps), and the run stops.

Events land there because every delay in the deck was a whole number of picoseconds. The adc
bridges put each logic event 1 ps after the time point at which they saw the crossing, the
co-simulation added 20 ps, and the reference ran at a 2 ns half period from such an event. After a
breakpoint ngspice restarts with steps of 0.1, 0.2, 0.4 and 0.8 of the largest step and then takes
whole steps, so the step grid moves by half steps only. With a 1 ps largest step every event then
falls on the grid or half a step off it, and one in a few that fall on it lands a rounding error
late.

## 3. Evidence

The runs below are the ten-cycle transistor deck of the first loop at tt (every analog block on
transistors, the first loop's logic through d_cosim, 1 ps largest step).

| run | change | result |
|---|---|---|
| as built | none | abort at 11.879999 ns |
| reference moved | reference started 0.37 ps later | abort at 11.880369 ns, moved by exactly 0.37 ps |
| odd delays | every bridge and co-simulation delay an odd number of femtoseconds | reached its 30 ns stop |

In the first run the last accepted point was 1.1879998999999999e-08 s and the reference bridge's
rising event was at 1.1879999000000001e-08 s, the first rising event (7.879999 ns) plus 4 ns. The
two differ by one unit in the last place (1.65e-24 s). At that point ref_in had been at 0 V and the
divider output at 0.7 V for the 40 previous time points, so the quantizer was not deciding and its
regeneration is not the cause. The node named in the message (a source or bridge branch) changed
from run to run.

The grid's phase follows the reference, because the reference's falling edge restarts it and the
logic's events that follow are placed on the restarted grid. Moving the reference alone therefore
moved the abort with it. More Newton iterations (`itl4=100`) and trtol 1 or 7 made no difference
in the first loop's runs, as expected for a step that is cut and not rejected.

Sources such as pulse and pwl are not exposed to this, because ngspice drops a source's
breakpoint that lies within rounding of the current time. An event from the digital side is taken
as it comes.

## 4. Fix

The deck's digital delays are odd numbers of femtoseconds: adc bridges 1.013 ps, co-simulation
output 20.029 ps, logic bridges 15.007 ps edges and the reference bridge 20.011 ps edges (benches/
loop.py). No sum of up to three of them is a multiple of 0.25 ps, so the short chains that follow
one breakpoint no longer fall back onto the step grid. The rerun with a step of 0.97 times the
largest was removed from benches/spice.py. A transient that still stops on a collapsed step or a
NaN is now rerun once at half its largest step (note "Reruns at half the step"), and each bench
counts such reruns in its `step_retries` figure.

Since the fix, the loop deck ran 30 ns at 1 ps (the run that used to stop at 11.88 ns) and 110 ns
at 4 ps at tt without a collapse. Largest steps of 5 ps and more stop for another reason, described
in the note on the transistor runs' time step.

## 5. Largest step of 3 ps at ff

The odd delays keep events off a grid of 0.25 ps, which is what a 1 ps largest step lays down
after a breakpoint. A 3 ps step lays down a grid of 0.3 ps, and the loop deck at ff with a 3 ps
largest step stopped at 1.5425 ns with a step of 3.75e-24 s, in the fast register cycles before
the divider's first release (loop bench at ff, every block on transistors). The same deck with a
2.9 ps largest step ran its first 6 ns without a collapse, so the ff runs of the loop bench use
2.9 ps. The collapse depends on exact sums of delays and steps, so another deck can still meet it,
and the bench then fails with the run's log named.
