# Interpolator: INL in the core four times the block figure

## 1. What failed

The model took the interpolator's INL from the block deck, whose x0 to x5 are ideal sources spaced
as the retimer's outputs in the retimer's own deck, where four ideal clocks drive the retimer. In
the whole core the INL is far larger, because the retimer's outputs are not spaced as that deck
gives them. The table below compares both at tt (model bench, `QUADCLOCK_WORKERS=2
QUADCLOCK_CORNER=tt python3 benches/bench.py model` on commit ac18e49, transistors; INL in steps
of T/64).

| figure | interpolator alone, ideal inputs | in the core |
|---|---|---|
| largest INL, steps | 0.102 | 0.392 |
| INL at code 63, steps | +0.053 | -0.392 |
| half the peak-to-peak INL, steps | 0.078 | 0.196 |
| largest spread of a code measured twice, steps | 0.019 | 0.082 |

In the core the INL falls through the first quadrant to about -0.2 steps, stays there through the
second and third, and falls again through the fourth to -0.39 at code 63. The step from code 63
to code 0 of the next period is then 1.39 steps, where the model had taken 0.95.

## 2. Cause

x0 comes late against the other retimer outputs. The same core runs give the mean time of each
output after x0 less its whole quarter periods as -0.35, -0.53, -0.20 and -0.97 ps for x1 to x4.
x4 is launched by the same clock phase as x0 one period later, through the same kind of flop, so
its -0.97 ps is x0's own lateness.

x0 alone drives CK_DIV's driver (cells/clock_driver.sp, two fins a device at its input) beside its
interpolator, hold and flop loads. The retimer deck was run with that driver and the logic's
clock-root load added on x0 (scratch runs on commit ac18e49, transistors, ideal clocks). The x4
offset moved as listed below, so the driver accounts for three quarters of x0's lateness in the
core at tt, and the clock phases for the rest.

| corner | x4 after x0 less a period, deck as it is, ps | with CK_DIV's driver on x0, ps |
|---|---|---|
| tt | -0.02 | -0.74 |
| ss | -0.02 | -1.00 |
| ff | -0.02 | -0.59 |

## 3. Fix

x1 to x4 each carry a copy of CK_DIV's driver, which drives the clock root's 4.7 fF as CK_DIV's
own does (cells/core.sp), so the interpolator's five edges see the same load. The INL is measured
in the whole core by its own bench (`make inl CORNER=C`, benches/interpolator_core.py). The ring,
clock buffers, divider, retimer and interpolator run on transistors at the band table's code
nearest 4 GHz, with the divider at modulus 10 and the code stepped through all 64 values and back
to 0. Each code changes halfway between two of x5's rising edges, which latch it, and forms the
output edge of the next cycle. That edge is timed from the same cycle's x0 edge in steps of a
64th of the c0 period before it, and the INL keeps the block deck's definition (delay less that of
code 0, less the code). The 64 codes run in four runs of 16 side by side, each ending on the first
code of the next and the last on code 0 after 63, so four codes are measured twice and their
spread is checked against 0.25 steps.

The divider runs at modulus 10, because at modulus 8 its output stayed high for five periods of
eight at tt, ss and ff (probe runs of the core on commit b3b7115), which leaves the mixing node
2.25 periods to restore after code 63 against the block deck's 3.25.

With the loads balanced, the largest INL in the core lies within 0.05 steps of the block figure at
every corner (below it at ff), though single codes differ by up to 0.25 steps at ss and 0.27 at ff.
The table below gives both (tt from the model bench on commit f8650bb, `QUADCLOCK_WORKERS=3
QUADCLOCK_CORNER=tt python3 benches/bench.py model`, which then measured the core's INL; ss and ff
from `QUADCLOCK_WORKERS=4 QUADCLOCK_CORNER=C python3 benches/bench.py inl`, ss on commit 5f761cc and
ff on commit b54b020, whose tree differed only in documents, tests and sign-off time-outs;
transistors).

| figure | tt | ss | ff |
|---|---|---|---|
| largest INL in the core, steps | 0.152 | 0.243 | 0.113 |
| largest INL of the block, ideal inputs, steps | 0.102 | 0.206 | 0.157 |
| largest spread of a code measured twice, steps | 0.209 | 0.111 | 0.034 |
| x4 after x0 less a period, ps | -0.21 | -0.29 | -0.17 |
| largest offset of x1 to x4, ps | 0.57 | 0.77 | 0.45 |

The model takes the block figure. At tt the model bench with the core's INL gave a largest
fractional spur of -50.9 dBc and a jitter sum of 1.93 ps (the tt run above, model), against the
figures with the block's INL in the README's results.

## 4. Cost

The four runs cost 39.2 minutes of CPU at tt, 31.0 at ss and 59.7 at ff (48.4 ns each at the model
bench's largest step, 4 ps and 3 ps at ff, about 12 s of CPU per simulated ns at tt). In the model
bench they would run at every corner in every CI run and again under the planted DAC fault, which
would take the CI run past its 80 minutes, so the INL in the core is its own bench, run outside
signoff. One code needs one division cycle of at least eight periods, so all 64 codes cannot cost
less than about 130 ns of the core.
