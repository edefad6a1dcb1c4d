# Model bench run time

## 1. What failed

The model bench took 26 minutes of CPU at tt on one worker in its first complete run, against
12 minutes at tt and 15 at ss and ff. The band table took 5.4 minutes, the block fits 8.1 (the
interpolator's INL 3.6 and the divider 1.7), the noise sources 2.9, the temperature drift 4.0 and
the cold starts 4.1. It had not run at ss or ff, and at ff its 4 ps step stops the core.

## 2. Cause

Three costs dominate. The whole core costs about 15 s of CPU a simulated nanosecond at a 4 ps step
on this machine when it is loaded, and the oscillator with its buffers about 4 s, so the runs on the
core were long for what they measure. Each operating point of the core solved from nothing takes 20
to 30 s at tt and ss and about 60 s at ff, and one of the oscillator about 12 s at tt, because gmin
stepping fails before source stepping succeeds, and the drift's two runs each paid it. In the model,
the reference was a PWL source of 15000 points, and a cold start with it took 1.6 times the CPU of
the same run with a source of three corners a cycle.

## 3. Changes and what each costs in accuracy

Each change below was checked against the longer run it replaces. The runs named are transistor
runs of the block fits or the tuning decks unless the model is named.

| part | change | accuracy against the longer run |
|---|---|---|
| band table | 0.15 ns of settling after each code instead of 0.25 ns, windows of 1.05 instead of 1.3 periods at the slowest frequency of each band, 18.3 ns instead of 24.2 ns | every one of the 31 switched points within 0.18 % at tt, ss and ff (earlier band tables, 4 ps at tt and ss, 3 ps at ff), against the 1 % the band search needs |
| interpolator INL | every fourth code and code 63, 19 cycles instead of 67, the codes between interpolated | largest INL found within 0.007 steps of T/64 at tt, ss and ff (0.107 against 0.108, 0.155 against 0.155, 0.157 against 0.164), error at the interpolated codes 0.115 steps at most and 0.026 rms, below the repeat spread of the same runs |
| divider | moduli 10, 21, 14 and 11 instead of 10 to 21, 56 instead of 186 periods | none at tt, ss and ff, whose twelve-modulus runs had their lowest share at 14 and highest at 21 (35.5 and 57.0 %); a change that moves the extremes to another modulus would be missed |
| retimer | the first retimed edge only, 13 instead of 23 periods | the second edge gave the same delays and spacing to 0.01 ps at tt, ss and ff |
| temperature drift | two runs of the oscillator with its own loads (its clock and output buffers, the clock pins' capacitance) from 1.5 to 2.1 ns at a 2 ps step, instead of two runs of the core from 6.0 to 10.2 ns at 4 ps | -3356 ppm against -3393 ppm (1.1 %) at tt, band 5, fine code 146, for 0.8 instead of 4 minutes |
| cold starts (model) | the reference from two pulses and a step when no REF edge is shifted | the same decisions to the 2149th, whose lead differed by 1/64 of a step, and the same lock time (tt, one start at ratio 16) |
| cold starts (model) | a run that reads the registers stops after the reads once locked, instead of at the end | none |
| kicked noise run | 18 plain kicks on every eighteenth of the cycle and 2 double ones, 20 in all, instead of 16 and 2 | none intended, the sensitivity is sampled at 18 phases instead of 16, and the run is 6 % longer |

The largest step of the model decks was left at 400 ps. One cold start at ratio 16 took 15.5,
15.8 and 16.2 s of CPU at 400, 800 and 1600 ps with the PWL reference (model, tt, stand-in block
figures), because the breakpoints, not the largest step, set the steps, and the lock time moved
by less than 0.1 µs between them.

The band table at ff now uses the 3 ps step of the transistor runs there, as the note on the
largest time step of the transistor runs requires.

## 4. Trials that did not work

An interpolator cycle of four periods instead of six, which would have cut its run by a third,
failed the repeat check at ss (a code moved by 2.87 steps between its cycles, because the mixing
node was not restored in two periods) and changed the INL pattern at tt. The cycle stays at six.

The oscillator deck stopped with a step below the minimum at the bias cell's enable node at a
4 ps step (tt, 0.82 ns with the 1 GΩ node shunt, 2.81 ns with 100 MΩ), so the drift runs it at
the 2 ps that the noise bench's oscillator runs use at every corner. The core from the same early
window gave -3438 ppm (1.3 % from its long window) but cost 2.5 minutes for the two runs, most of
it in their operating points.

The four double kicks first tried (16 plain and 4 double) stopped the ff run. The doubles came six
periods after their partners, and the ring's frequency, a little off the one aimed at, moved them
more than 0.02 cycles from their partners' phase.

Turning gmin stepping off (gminsteps=0) took the core's operating point from 30 to 18 s at tt and
from 63 to 20 s at ff, with the same solution, but the operating point failed at ss, so it is not
used.

## 5. Result

The table gives the CPU minutes of each part from the model bench on one worker, run at the three
corners side by side with the changes above while other runs kept about five cores busy.

| part | tt | ss | ff |
|---|---|---|---|
| band table | 4.11 | 3.73 | 5.96 |
| block fits | 3.85 | 3.64 | 3.98 |
| noise sources | 2.96 | 2.77 | 3.30 |
| model build | 0.38 | 0.42 | 0.42 |
| cold starts | 3.18 | 3.10 | 2.84 |
| bandwidth steps | 0.25 | 0.29 | 0.27 |
| temperature drift | 0.55 | 0.63 | 0.85 |
| relock | 0.27 | 0.26 | 0.27 |
| spurs | 0.35 | 0.42 | 0.35 |
| whole bench | 15.9 | 15.3 | 18.2 |

The bench stays above its budget of 12 minutes at tt and 15 at ff, and at 15 at ss it is just
above. The largest parts left are the band table on the whole core, whose cost a nanosecond and
whose 32 points of at least a period each set its length, the cold starts, and the kicked noise
run. Taking the noise bench's code for 4 GHz from the band table instead of its two search runs
of the oscillator would save about 0.8 minutes at each corner. It was not done, because it changes
how the noise sources' tuning gain is found.

## 6. Later changes: one operating point for the band table, the last runs side by side

The band table's four runs now start from one operating point run of the core, as nodesets (see
the note on the loop bench's cost, section 6), so only that run pays gmin stepping. The last
runs of the bench, the temperature drift's two oscillator runs, the six relock runs and the five
spur runs, each ran one after the other; they now run side by side, the drift and relock runs
beside the spur runs, each model run on its own copy of the loop.

In `make model CORNER=tt WORKERS=4` (beside the loop bench at ff and an osc bench) the band table
took 6.07 minutes of CPU against 8.98 in the CI run on commit 7dcb5ff, and the bench 6.9 minutes of
wall time. Every transistor figure repeated. The model's figures moved by the amount that a
change in the seventh digit of the band table makes: the cold starts by up to 0.056 µs, the trim
at ratio 16 by one step of NORM (220 against 221), the bandwidth by 0.5 % and the jitter estimate
from 2.107 to 2.111 ps. The fractional spur at the smallest word (16.0043, 1.075 MHz, inside the
loop's bandwidth) moved from -49.4 to -45.1 dBc, so the spur figure over a 1024-cycle record
depends on single decisions of the loop; it is a stretch row and gates nothing.
