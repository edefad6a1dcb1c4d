# Oscillator bench: run time

## 1. Where the time went

The oscillator deck holds about 330 transistors and takes about 4 Newton iterations a time point
at its 2 ps largest step, which costs 5 to 9 s of CPU a simulated nanosecond on this machine when
it is loaded. The whole core costs about 24 s a nanosecond. An operating point solved from
nothing takes about 600 iterations of gmin stepping on the oscillator and 3000 on the core.

The bench ran 56 transients, and each started from the clamped ring with its own operating point.
Every tuning run spent 3 ns bringing the ring up before 3.5 ns of measurement, and every duty and
mismatch run waited 6 to 8 ns for the buffers' self-bias, which was still not long enough (see
the note "Buffers: duty and spacing measured before the self-bias settled"). The table gives the
parts of one run at tt with two workers, as the sum of its ngspice processes' run times.

| part | runs | CPU, min |
|---|---|---|
| tuning, 16 bands at fine codes 0 and 1023 | 33 | 25.2 |
| duty at 2.8 and 4.8 GHz | 2 | 2.9 |
| quadrature, 20 mismatch seeds | 20 | 25.4 |
| power of the whole core, 6 ns at a 1 ps largest step | 1 | 4.3 |
| total, process CPU | 56 | 54.7 |

## 2. What was changed

Every run after the first continues from the state that an earlier run ended in. The 89 nodes
that move while the ring runs (ring, rail and buffer nodes) are held at their recorded values by
.ic for the operating point, and every other node is solved there from a .nodeset guess, so the
bias line starts settled at each code (see the note "Bias line: kick from switching the tuning
array"). A guess made at another code stops the Newton iterations, so a run that changes the code
is preceded by a run of 80 ps that steps the code and supplies the guess.

The tuning runs are chained through the 32 points in band order, each fine code 0 before full
scale. Each takes the period from 0.4 periods after its start, over 1.15 periods, from the
crossings of the four differential ring pairs, which come eight a period.

The duty and mismatch runs move every buffer's self-bias ahead to the level that its drift points
to. At each duty code the time constant of that drift is fitted over three blocks of two periods
(3.5 ns at tt and 4.7 ns at ss at 4.8 GHz), and each mismatch seed uses the one fitted at
4.8 GHz with two blocks of one period. The measuring run that follows checks that no self-bias is
left more than 0.5 mV from settled, and moves it ahead again if one is. Duty is measured over 4
periods and spacing over 3.

A new power run, Oscillator.power, keeps the clamped start of the whole core, since the divider,
retimer and quantizer have no state to start from, but uses a 2 ps largest step and measures over
exactly one division cycle (19 periods) from 1.2 ns. The bench program still runs its own power
run at 1 ps until it calls this one.

## 3. Accuracy

The new method was checked at tt against the bench it replaces and against runs of 24 ns, with
the outputs unloaded as in the old bench. The table gives the results.

| figure, tt | old bench | new method | long run, last 4 ns |
|---|---|---|---|
| band 0, fine 0, GHz | 1.8917 | 1.8895 | |
| band 15, fine 1023, GHz | 6.8828 | 6.8148 | |
| overlap, % | 31.46 | 31.89 | |
| duty of out0 at 4.8 GHz, % | 50.23 | 49.62 to 49.66 | 49.58 |
| spacing error, seed 17, degrees | 2.67 | 2.02 to 2.03 | 2.00 |
| spacing error, seed 9, degrees | 2.61 | 1.67 to 1.70 | 1.72 |

The tuning points move by -0.1 to -1.0 %, which is the bias line's kick in the old bench. A 2 ps
step reads 0.19 % low at 6.8 GHz against 0.5 ps in both methods. A settled nominal state run on
for 10 ns kept its duty within 0.06 %. With the outputs loaded, the worst seed at each
corner was run on for 5 ns from its settled state, and its spacing error moved by -0.03 degrees
at tt, +0.02 at ss and -0.06 at ff. Measuring spacing over 3 periods instead of 4 changed no seed
by more than 0.014 degrees, and duty over 4 periods instead of 6 no output by more than 0.004 %.

## 4. Result

The table gives the CPU of the bench at each corner with one worker on the loaded machine, the
parts from the bench's own report (osc_*_cpu_minutes) and the bench program's power run as the
rest of the process CPU.

| corner | tuning, min | duty, min | quadrature, min | power at 1 ps, min | total, min |
|---|---|---|---|---|---|
| tt | 2.7 | 0.8 | 2.8 | 4.6 | 10.9 |
| ss | 3.5 | 0.7 | 2.8 | 4.6 | 11.7 |
| ff | 1.9 | 0.7 | 2.8 | 6.3 | 11.8 |

The power run at ff ran twice, because its operating point needed the 100 MΩ shunt.
Oscillator.power took 3.2 min at tt. With it the bench costs about 9.5 min at tt, and since the
power row is judged at tt alone, the bench costs 5.4 to 7.1 min at ss and ff if it measures power
only at tt.
