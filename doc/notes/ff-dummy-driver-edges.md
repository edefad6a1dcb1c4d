# Band table at ff: unloaded dummy drivers stopped the time steps

## 1. What failed

With copies of CK_DIV's driver added on x1 to x4 (so that the interpolator's five edges see the
same load), the loop bench at ff stopped in its band table: the run of bands 2 to 4 ended at
2.96 ns with "Timestep too small" and a singular matrix reported at the internal drain node of a
device in the divider's clock-pin dummy on c270 (`QUADCLOCK_WORKERS=2 QUADCLOCK_CORNER=ff python3
benches/bench.py loop` on commit f8650bb's parent, transistors, 2.9 ps largest step).

## 2. Trials

That deck (bands2 of the band table at ff) was copied and rerun with `ngspice -b`, one thread each.

| change to the deck | stopped at, ns |
|---|---|
| none | 2.960 |
| divider's clock-pin dummies removed | reached the end, 4.90 |
| dummies as four inverters with 0.15 fF outputs | 0.089 |
| the same with a 2.5 ps largest step | 0.089 |
| the same with a 2.0 ps largest step | reached the end |
| the same with gear | 1.274 |
| dummies as inverters with 1 fF outputs | 2.960 |
| dummy as a whole divider held in reset | 3.032 |
| inverter dummies, driver copies loaded with 4.7 fF | 0.688 |
| dummies as they were (gate capacitors), driver copies loaded with 4.7 fF | reached the end |

With every node saved, the last accepted point of the inverter-dummy run showed the output of the
driver copy on x1 falling from 0.747 to 0.199 V within one 2.9 ps step: a driver of eight and ten
fins with no load but its own drains. The inverter dummies' outputs did the same on c90, c180 and
c270.

## 3. Cause

A node driven by a strong stage and loaded only by its own drains moves faster than the largest
step can follow at ff and -40 °C. A Newton iterate there runs away, and as the note "Largest step at
ff: the loop deck stops on a NaN inside the core" records, ngspice then retries from that iterate
until the step falls below its floor. The singular matrix at the dummy's internal node is where
the NaN showed, not its cause.

## 4. Fix

Each copy of CK_DIV's driver drives 4.7 fF, the logic's clock-root load that ck_div carries, so
it switches as the driver does (cells/core.sp). The divider's clock-pin dummies stay gate
capacitors, whose nodes do not switch.
