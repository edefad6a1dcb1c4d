# Largest time step of the transistor runs

## 1. Result

The transistor loop run and every fit that serves it use a largest step of 4 ps at tt and ss and
2.9 ps at ff. It is the largest step at which both the whole core and the loop deck with the logic
reach their stop time, and the ring's frequency error it leaves is common to the fit and the run,
so it cancels. With the diffusion capacitance of the cells' fastest nodes the loop deck at ff runs
at 4 ps, but the local fit's core decks at ff do not yet (note "Largest step at ff: the loop deck
stops on a NaN inside the core", section 9).

## 2. Cost and accuracy

The table below comes from the whole core at tt (every block on transistors with wire loads, band
5, fine code 272, divider at modulus 16, the reference held low), 20 ns from the same start at each
step. The frequency is taken over the whole periods of c0 from 5 to 20 ns and compared with the
0.5 ps run. The drift is the change of the c0 edge times against the 0.5 ps run over those 14.7 ns,
and the residual is what remains of it after a straight line is taken out. CPU time was measured
with the machine fully loaded, which made every run about 1.5 times slower than on an idle
machine (the first loop measured 27 s per ns at 1 ps).

| largest step | CPU per simulated ns | frequency against 0.5 ps | drift over 14.7 ns | residual, rms | stop reached |
|---|---|---|---|---|---|
| 0.5 ps | 78 s | reference, 4.0799 GHz | reference | reference | yes |
| 1 ps | 42 s | -0.007 % | +0.97 ps | 0.003 ps | yes |
| 2 ps | 24 s | -0.036 % | +5.2 ps | 0.012 ps | yes |
| 3 ps | 17 s | -0.083 % | +12.2 ps | 0.057 ps | yes |
| 4 ps | 15 s | -0.148 % | +21.8 ps | 0.075 ps | yes |
| 5 ps | | | | | no, 3.76 ns |
| 6 ps | | | | | no, 1.29 ns |
| 8 ps | | | | | no, 0.07 ns |

The 0.5 and 1 ps rows ran with the reference switching at 250 MHz. The quantizer's input
buffers keep the reference off the ring: the 1 ps run with the reference held low gave the same
frequency to within 0.0001 %.

The runs at 5, 6 and 8 ps stopped with a step below the minimum at ref_in, the quantizer's input
behind its 200 Ω source. With trap, a node whose time constant is far below the step rings from
step to step, as the note "ngspice: truncation error check idle on the ASAP7 devices" describes.

The loop deck (core, logic, host and reference through d_cosim, benches/loop.py) behaves the same
way. At 4 ps it ran 110 ns at 12.8 s per ns in one run, but another run at tt stopped at 7.67 ns,
just after a reference edge, with the 1 GΩ node shunt of the other decks. The same deck with a
100 MΩ shunt passed that point, so the loop deck and the tuning decks that feed it use 100 MΩ. At
6 and 8 ps the loop deck stopped at the first reference edge (1.05 ns) with either shunt, and with
trtol 1 and 7.

At ff (-40 °C) the whole core at 4 ps stopped at 0.60 ns with a step below the minimum at the
bias cell's enable node, although its operating point had converged with the 100 MΩ shunt. At
3 ps and at 2 ps it ran on (first 6 and 3 ns checked). The loop deck at ff then stopped at 3 ps on
an event a rounding error past a time point, as the note on that abort describes, and ran on at
2.9 ps, so the ff runs use 2.9 ps.

## 3. Why the error may stand

The ring runs 0.15 % slow at 4 ps, almost all of it a steady frequency offset: after the straight
line is taken out, the c0 edges stay within 0.075 ps rms of the 0.5 ps run. The tuning fits that
feed the model and place the transistor run are made on the same netlist at the same step, so the
offset enters both sides alike. The band table needs about 1 %, because the band search keeps the
target half a band step (about 4 %) inside either end of the fine range.

## 4. Larger steps at ff, tried again

The ff transistor run costs about 23 s of CPU a simulated nanosecond against 17 at tt, in the
ratio of the steps, and it is the longest run of the sign-off, so larger steps were tried again on
the deck of the first band table run of the loop bench at ff from the CI run on commit 01cf59e
(whole core on transistors, started from the solved operating point), rerun alone with
`ngspice -b` for 4 ns at each step.

| method and largest step | result |
|---|---|
| trap, 2.9 ps | reached 4 ns |
| trap, 3.5 ps | stopped at 1.92 ns, step too small at the bias cell's enable node |
| trap, 4 ps | stopped at 0.60 ns at the same node |
| trap with xmu 0.4, 4 ps | stopped at 0.60 ns at ref_in |
| gear, 4 ps | stopped at 0.09 ns at the bias line |
| gear, 5 ps | stopped at 0.08 ns in the bias cell |

Damped trap and gear both stop sooner, so the ff runs stay at 2.9 ps.

The nodes named in this section and in section 2 need not be where the runs failed. On the loop
deck at ff every stop checked (3.3, 3.5 and 4 ps, trap and gear) was a Newton iterate that turned NaN, after which every retry
failed down to the minimum step, and ngspice named the first unknown in its list, the bias cell's
node en_b, whatever had failed. The core decks above were not rerun with that diagnosis. On the
loop deck the first nodes to fail were the quantizer's sense amplifier nodes at a reference
edge, and the retimer's flops and the clock buffers once the ring started. Trials at 3.3 to
4.01 ps, with trap, gear and damped trap, and with the bench's ref_in, clk_ref and enable loaded
or fed otherwise, all stopped within 8 ns. With the error check on (chgtol 1e-17 or 1e-18) the runs
went on but cost about three times the 2.9 ps step. The note "Largest step at ff: the loop deck
stops on a NaN inside the core" records the trials.
