# Whole-core deck cost

## 1. Result

The whole-core transistor deck costs 10.4 s of CPU a simulated nanosecond at tt (4 ps largest
step) and 14.6 s at ff (2.9 ps) with the ring running. The cost is set by the number of
transistors and the number of time points, and by nothing else that was measured. The output
buffers' synchronisers and the devices that the ring's frequency does not see can be taken out of
the deck without moving the ring by more than 0.53 ppm.

The table below gives the cost of the deck as it is (a) and of three reduced decks over the same
window, with the ring's frequency at c0 and the size of each deck.

| variant | corner | CPU s per simulated ns | ratio to (a) | ring frequency at c0, GHz | transistors | elements | circuit equations |
|---|---|---|---|---|---|---|---|
| (a) core as it is | tt | 10.39 | 1.000 | 4.0737002 | 1636 | 2555 | 4196 |
| (b) no output gate flops or clock pair | tt | 7.59 | 0.731 | 4.0737008 | 1284 | 2027 | 3316 |
| (c) dummy output buffers cut to front end and drive1 | tt | 8.71 | 0.839 | 4.0736981 | 1436 | 2259 | 3696 |
| (d) CK_DIV driver copies as capacitors | tt | 10.18 | 0.980 | 4.0737003 | 1620 | 2535 | 4156 |
| (a) core as it is | ff | 14.59 | 1.000 | 4.0745253 | 1636 | 2555 | 4196 |
| (b) no output gate flops or clock pair | ff | 11.23 | 0.770 | 4.0745249 | 1284 | 2027 | 3316 |
| (c) dummy output buffers cut to front end and drive1 | ff | 12.64 | 0.867 | 4.0745265 | 1436 | 2259 | 3696 |
| (d) CK_DIV driver copies as capacitors | ff | 14.08 | 0.965 | 4.0745254 | 1620 | 2535 | 4156 |

Elements count every transistor, resistor, capacitor and source of the expanded deck. Circuit
equations are ngspice's own count. The frequency is a least-squares fit through the rising
crossings of c0 from 1 to 21 ns, so it includes the buffers' self-bias settling, and it moved by
0.53 ppm at most against (a) at either corner.

## 2. Variants

Every variant is the same deck with one change to the cells or the core, listed below.

| variant | change against cells/core.sp and cells/output_buffer.sp |
|---|---|
| (a) | none |
| (b) | in all eight output buffers, the ck and ckb inverters, both flops and the gb and g inverters taken out (44 transistors a buffer), with the gate of Np3g and Nn3g on the buffer's oe pin, which is high on the four driven buffers and vss on the dummies |
| (c) | the four dummies on p1, p3, p5 and p7 reduced to the hold device, Cc, Rb, the restorer and drive1 with their wire loads, drive1 loaded by 3.46 fF at tt and 4.06 fF at ff, the dummies' 20 fF output loads taken out (50 transistors a dummy) |
| (d) | Xckl1 to Xckl4 and their 4.7 fF loads taken out, x1 to x4 each loaded by 0.221 fF at tt and 0.258 fF at ff |

The capacitors stand for the loads they replace. Each value is the charge drawn from an ideal
source over a full swing of the input, divided by the supply, in a small transistor deck at the
corner. For (c) the input is drive1 into Np3, Np3g, Nn3 and Nn3g (gate high) with drive2 driving
the output stage and its 20 fF, and for (d) it is x1 into one clock_driver with its 4.7 fF. Rise
and fall gave the same charge to 0.01 %.

## 3. Runs

Every figure comes from transistor runs on commit 9cb4603 (cells and benches unchanged), with
variant copies of the cells and the core in separate run folders. The deck is the local fit's core
deck of the loop bench (the tuning core deck that benches/tuning.py builds for one code), at
the code of 4.075 GHz of the loop fit (band 5, fine code 295 at tt, band 2, fine code 812 at ff),
modulus 16, reference held low, with three changes. It solves its own operating point from the
buffers' nodesets instead of taking a solved point, it stops at 21 ns, and its control block reads
the CPU time at the window's two ends. The largest step is that of the fits (4 ps at tt, 2.9 ps at
ff, where the loop bench's transistor run takes 2.8 ps). The ring is enabled at 20 ps and the
divider released at 0.3 ns.

The window runs from the first time point after 1.0 ns to 21.0 ns. At its start the control block
stops the transient (`stop when time > 1n`), reads the ngspice process's CPU time (user and
system, from /proc, 10 ms resolution), resumes and reads it again at 21 ns, so the operating point
and the ring's first nanosecond do not count. Every run reached 21.0 ns with no step-size error and
exit code 0. Each ran with one thread, three of them side by side on an 8-core machine that other
simulations shared, at a load average of 6 to 10.

ngspice's own "Total analysis time" is not used. It exceeded the process's CPU time in every run
(465 s against 418 s for (a) at ff), so on a loaded machine it counts elapsed time. A first set of
the same eight runs, measured that way, took 3 to 21 % more CPU over the whole run than the runs
in the table. That spread between repeats is larger than the saving of (d).

## 4. Where the cost goes

The largest step sets the time points. Every variant took exactly one point a largest step in the
window (250.1 a nanosecond at tt, 345.0 at ff), with no rejected point and 4.3 to 4.4 Newton
iterations a point. The CPU a transistor and time point was nearly the same in every deck (23.6 to
25.4 µs at tt, 25.2 to 25.9 µs at ff), so the cost follows the transistor count, whether or not the
devices switch. The higher cost at ff comes from its smaller step alone (1.38 times the points of
tt).

The table below splits the 1636 transistors of deck (a) by block.

| block | transistors | share |
|---|---|---|
| output buffers (eight) | 440 | 27 % |
| of which output gate flops, clock pairs and gate inverters | 352 | 22 % |
| interpolator | 304 | 19 % |
| divider and its three clock-pin dummies | 297 | 18 % |
| retimer | 182 | 11 % |
| fine DAC | 135 | 8 % |
| ring | 87 | 5 % |
| clock buffers (eight) | 72 | 4 % |
| quantizer and receiver | 71 | 4 % |
| bias | 28 | 2 % |
| CK_DIV driver and its four copies | 20 | 1 % |

The output gates' synchronisers are the largest single cost. They hold 22 % of the transistors,
and taking them out saved 27 % of the CPU at tt and 23 % at ff. The ring sees none of it, because
drive1 sits behind the restorer and the ring loads only Cc. Reducing the four dummies to what the
ring sees saved 16 % at tt and 13 % at ff. The CK_DIV driver copies cost 2 to 4 %, within the
repeat spread of section 3.
