# Output gate: one latch a buffer, dummies that end at drive1

## 1. Design

Each output buffer gates its output with one latch, as an integrated clock gate does. The latch
is open while drive1 is low and holds while drive1 is high, and its output g drives the NAND of
the second stage (Np3g and Nn3g), so g moves only while drive1 holds drive2 high. oe comes retimed
from the logic, from a flop on CK_DIV after the logic's own synchroniser, so the buffer holds no
synchroniser of its own.

The latch is clocked by restore and drive1, which are complements a stage apart. Its nMOS pass
device is gated by restore, and its pMOS side by drive1 and by early, the output of a one-fin
inverter on restore, in series. Both sides therefore shut on restore's fall, a stage ahead of
drive1's rise, and the pMOS side opens only on drive1's fall (note "Output gate: a rising oe at
drive1's rise shortened the first pulse"). A clocked keeper of one fin a device holds the node,
and a 2-fin inverter and the 8-fin g driver follow. The gate's nodes carry 0.15 fF of wire each,
and 0.3 fF where a net runs to two places (latchb, g, and restore and drive1, which now also run
to the latch).

The four dummies on the odd ring nodes are a cell of their own (output_buffer_dummy). Each holds
the buffer's front end (Cc, Rb, restorer, sleep hold) and its first stage. The devices that hang
on restore and drive1 in the real buffer are gate-only loads in the dummy, MOS devices with source
and drain on their own rail and the same fin counts: 24 pMOS and 41 nMOS fins on drive1 (Np3 and
Nn3 with the latch's pass and keeper devices), two of each on restore (the latch and early's
inverter). Nothing past drive1 switches.

## 2. Checks on one buffer

A block deck run by hand drove the buffer before the change (two flops and a clock pair, commit
9cb4603), the buffer after it and the dummy from one ring-like source at 4.8 GHz with a 0.53 V
swing, each output into 20 fF and oe high (cells of commit 756880d, transistors). The table below
gives its figures.

| figure | tt | ss | ff |
|---|---|---|---|
| duty before, after, % | 50.24, 50.09 | 50.05, 49.95 | 50.45, 50.29 |
| input to output delay before, after, ps | 34.2, 36.8 | 44.6, 47.7 | 26.8, 29.0 |
| output rise before, after, ps | 9.54, 9.53 | 14.55, 14.54 | 6.52, 6.50 |
| output fall before, after, ps | 8.73, 8.72 | 12.84, 12.82 | 6.19, 6.19 |
| drive1's edges, dummy against buffer, ps | +0.44, +0.42 | +0.57, +0.52 | +0.38, +0.38 |
| restore's edges, dummy against buffer, ps | +0.21, +0.07 | +0.21, +0.08 | +0.22, +0.07 |
| rms current into the ring node, buffer and dummy, µA | 3.815, 3.817 | 3.580, 3.586 | 4.039, 4.040 |

The delay grows by 2.2 to 3.1 ps, alike on all four outputs, because restore carries the latch
and early's inverter. The gate's share of the buffer's power was taken by the same kind of deck
against a copy of each buffer with its gate removed and g tied high, as listed below (µW of one
buffer).

| figure | tt | ss | ff |
|---|---|---|---|
| buffer before, and without its gate, µW | 96.8, 93.2 | 85.5, 82.2 | 116.5, 112.1 |
| gate's share before | 3.8 % | 3.9 % | 3.8 % |
| buffer after, and without its gate, µW | 94.8, 93.7 | 84.4, 83.2 | 113.6, 112.5 |
| gate's share after | 1.1 % | 1.4 % | 0.9 % |

Before the change the four dummies also clocked their flops. A dummy now draws 15.2 µW at tt
(12.3 at ss, 21.4 at ff) against the buffer's 94.8.

## 3. Benches

The osc bench was run at tt and ss on commit 756880d and at ff on commit 1f96538, which holds the
same cells (note "Output gate: the start from rest failed its operating point at ff"), and the
modes bench at tt on commit 756880d (`make osc CORNER=C WORKERS=3`, `make modes CORNER=tt
WORKERS=3`, transistors). Their figures are listed below beside the CI run on commit b54b020,
whose buffers held the two flops. In the modes bench oe now comes from the logic's flop on CK_DIV
(decks.oe_launch), where the CI run drove it from a source.

| figure | tt | ss | ff | CI run, tt, ss, ff |
|---|---|---|---|---|
| range, GHz | 1.889 to 6.814 | 1.602 to 5.432 | 2.300 to 8.500 | the same |
| band overlap, % | 31.9 | 32.1 | 31.6 | 31.9, 32.1, 31.6 |
| quadrature over 20 seeds, degrees | 2.97 | 3.75 | 2.51 | 2.40, 3.24, 1.97 |
| duty, lowest, % | 50.64 | 51.28 | 49.33 | 50.7, 51.3, 49.3 |
| duty, highest, % | 50.79 | 51.52 | 49.99 | 50.8, 51.6, 50.0 |
| power of every block at 4.8 GHz, mW | 4.206 | | | 4.22 |
| of which the output buffers (vdd_obuf), mW | 0.470 | | | |
| osc bench, CPU minutes | 9.6 | 8.1 | 3.9 | 13.1, 13.3, 10.1 |
| osc bench, wall minutes | 5.2 | 3.5 | 1.9 | 13.5, 8.9, 4.5 |
| shortest pulse over a stop, % | 49.2 | | | 49.2, 48.7, 50.0 |
| shortest pulse over a start, % | 49.2 | | | 49.2, 48.7, 49.9 |
| oe's edge after the logic's request, stop and start, ns | 0.247, 0.252 | | | |
| miscounted division cycles at 5 % above the top band | 0 | | | 0, 0, 0 |
| modes bench, CPU minutes | 17.6 | | | |

The seeds' spacing error moved because every device draws its own offset and the buffers now
hold other devices. The first form of the gate (commit d2e1e34) took 6.6 minutes of CPU in the osc
bench at tt, and the machine's load differed between the runs, so the CPU figures compare only
roughly. The CI run's wall minutes ran beside the other benches.
