# Bias: transient abort on the enable edge

The bias start-up bench stopped with "timestep too small" just after enable rose. The start-up
loop rang under trapezoidal integration at large time steps.

Fix: a 50 fF dominant-pole capacitor on the core gate node, and a 20 ps maximum step in the bench.
