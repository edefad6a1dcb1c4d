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

The tuning runs go through the 32 points in four chains of four bands, side by side (see
section 5). Within a chain each run goes on from the one before, fine code 0 before full scale.
Each takes the period from 0.4 periods after its start, over 1.15 periods, from the crossings of
the four differential ring pairs, which come eight a period.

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

## 5. Tuning chains side by side

### 5.1 Method

Under signoff the loop bench at ff starts only when one of the first eight bench jobs ends, and
in CI that was the osc bench at ff. Its tuning was one chain of 32 points after the start-up run,
and it now runs as four chains of four consecutive bands in the bench's workers. Every chain begins from the state that
the start-up run ended in, at band 0 and fine code 0, and the usual 80 ps recode run carries it to
the chain's lowest band. Every code still gets one measuring run, after a recode run for all but
band 0 at fine code 0, so there are 31 recode runs as before.

Every run lasts 1.55 periods of the run it starts from, so the first runs at bands 4, 8 and 12
last 0.674 ns at ff, as long as the run at band 0, where the single chain ran them for 0.23 to
0.37 ns. This adds 1.15 ns to the 12.80 ns of tuning runs after the start-up at ff. The chain of bands 0 to 3 is the
longest, at 4.67 ns in 15 runs, against 2.76 to 3.49 ns in 16 runs for the others. When the bands
do not split evenly, the last chains take the extra bands.

The bench always uses four chains, whatever its workers. The figures depend on where the chains
begin, and with fewer workers the chains only wait for one another.

### 5.2 Recode from the start-up state

In the first runs with four chains, each recode from the start-up state took 16 to 20 s of wall
time, against 1 to 2 s within a chain. The start-up run begins at the clamp, so the guess it
passes on is the clamped ring's operating point. Newton iterations fail from that guess, and ngspice falls back on
dynamic gmin stepping. The single chain paid for this once, in its first run at band 0.

The run at band 0 and fine code 0 now comes first, and the other chains use its operating point
as their guess. A recode run solves that same operating point, because it holds the same nodes at
the same code at time zero. The recode runs from the start-up state now converge without gmin
stepping, and no printed figure changed.

### 5.3 Run time

The table lists the bench's own lines and the phases read from the run folders' file times. The
figures come from `make osc CORNER=ff WORKERS=4` on transistors, with one chain and with four
chains. Both ran on the same eight-core machine beside the transistor run of a loop bench at ff,
and a model bench at tt started in the last minute of the run with one chain. The run with four
chains took its ngspice slots at the level that the osc bench at ff now has above the other
corners. Beside a loop bench at ff and a model bench that level changes nothing, since the one
ranks above every osc run and the other below.

| quantity, ff | one chain | four chains |
|---|---|---|
| osc_run_minutes | 4.40 | 2.79 |
| start-up run, min | 0.60 | 0.42 |
| tuning after the start-up, min | 2.23 | 0.77 |
| duty, min | 0.51 | 0.54 |
| quadrature, min | 1.06 | 1.06 |
| osc_tuning_cpu_minutes | 2.80 | 2.67 |
| osc_duty_cpu_minutes | 0.83 | 1.03 |
| osc_quadrature_cpu_minutes | 3.79 | 3.70 |
| osc_cpu_minutes | 7.42 | 7.39 |
| osc_slot_wait_minutes | 0.12 | 0.00 |

CPU minutes vary by about 15 % with the machine's load. An earlier run with one chain gave 2.42
tuning minutes, and four runs with four chains gave 2.51 to 3.30. The CPU lines count the work
done in the workers, since the bench reads the CPU of every finished child of its process,
whichever thread waited for it. The run with four chains reported 7.39 CPU minutes, and the
process's own user and system time was 7.45 minutes, which includes the bench's Python. The duty
line rose because the run at 4.8 GHz needed a second measuring round (section 5.4). Under signoff
the osc bench at ff takes slots ahead of the osc benches at tt and ss. In the CI run on commit
01cf59e it took 2.6 minutes of wall time (7.0 in the CI run on commit 7dcb5ff), and the loop bench
at ff started 3 minutes after the benches began instead of 7.

### 5.4 Figures

The table compares the figures of the same two runs. With four chains, every printed figure was
the same in four runs, two of them made before the change of section 5.2.

| figure, ff | one chain | four chains |
|---|---|---|
| fmin, GHz | 2.30008 | 2.30008 |
| fmax, GHz | 8.49990 | 8.49995 |
| overlap, % | 31.5958 | 31.5958 |
| code for 4.8 GHz, band and fine | 4, 595 | 4, 594 |
| duty at 2.8 GHz, % | 48.645 to 48.676 | 48.645 to 48.676 |
| duty at 4.8 GHz, % | 48.839 to 48.865 | 48.833 to 48.854 |
| bias settling at 4.8 GHz, ns | 2.362 | 2.304 |
| measuring rounds at 4.8 GHz | 1 | 2 |
| quadrature, median of 20 seeds, degrees | 1.068 | 1.070 |
| quadrature, worst seed, degrees | 2.395 | 2.451 |
| self-bias residual of the seeds, mV | 0.419 | 0.491 |

Bands 0 to 3 repeat to every digit. The ends of the other bands move by -99 to +117 ppm, because
a run of 1.15 periods still carries some of the state it starts from. That was enough to move
the fine code for 4.8 GHz down by one step. The duty and mismatch runs at 4.8 GHz start from the
run of band 4 at full scale, which now belongs to a chain that begins at band 4. The worst seed
moved by 0.056 degrees, about as much as it moved when run on for 5 ns at ff (section 3).

