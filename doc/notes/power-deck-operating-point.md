# Power deck: operating point failed under signoff's netlist

## 1. What failed

In the CI run on commit c96e1e4 the osc bench at tt stopped in its power deck, whose operating
point failed after gmin and source stepping ("Transient op failed, timestep too small"), with
singular matrices reported at internal nodes of gate-capacitor dummies. The same deck had run at
tt outside signoff earlier the same day, with the cells in another order.

## 2. Cause

The deck takes the core's solved point (ring off, every input at zero) as nodesets, but its
modulus bits and the divider's reset stood at their run levels from time zero, so the divider and
retimer had to find another state in the operating point. With the nodes' 1 GOhm shunt Newton
did not get there from the nodesets, and which netlist order converges is a matter of chance.

## 3. Trials

The failing deck was copied from the CI run and rerun with `ngspice -b`, one thread each.

| change to the deck | operating point |
|---|---|
| none | failed after gmin and source stepping |
| divider's clock-pin dummies as inverters | failed after gmin and source stepping |
| modulus and reset from zero, stepped at 5 ps | converged by gmin stepping |
| the same with the 100 MOhm shunt of the core's other decks | converged at once |

## 4. Fix

The power deck and the sleep and standby decks start the modulus bits and the reset at zero, as
at the solved point, and step them at 5 ps (decks.modulus_sources), and the power deck carries
the 100 MOhm node shunt. At 0.7 V a shunt draws at most 7 nA a node, which errs high on power by
well under 1 %.
