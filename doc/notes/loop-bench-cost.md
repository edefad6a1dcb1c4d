# Loop bench over its CPU budget

## 1. What failed

The loop bench must take at most 35 minutes of CPU at a corner on one worker. The runs below
took 62 to 76 minutes, so the bench is over its budget at every corner. Each figure is from
`QUADCLOCK_CORNER=C python3 benches/bench.py loop` on a machine loaded with six to seven other
simulations, and is printed by the bench itself (transistor runs at a 4 ps largest step at tt
and ss, 2.9 ps at ff).

| part | tt, CPU min | ss, CPU min | ff, CPU min |
|---|---|---|---|
| fits (band table, local fit, block figures) | 20.5 | 19.5 | 19.3 |
| model runs (settling, aim, two plan runs) | 0.05 | 0.06 | 0.08 |
| transistor run (180 ns simulated) | 45.2 | 42.6 | 56.4 |
| model comparison run | 0.01 | 0.01 | 0.01 |
| wall time of the bench | 66.2 | 62.6 | 76.2 |

## 2. Cause

The transistor run costs 14 to 15 s of CPU per simulated nanosecond on this machine (19 s at ff), and it
simulates 180 ns. The span is set by the sequence and by the loop's own bandwidth, as the table
below shows for the tt run (transistors).

| span | from, ns | to, ns | reason |
|---|---|---|---|
| register writes at 4 GHz | 1.0 | 5.6 | state and TRACK through the host |
| handover to the CK_DIV domain | 5.6 | 28.2 | the ARM record needs five CK_DIV edges to cross and return |
| release to first compared edge | 28.2 | 34.3 | first interpolator edge, then the placed offset |
| ten compared cycles | 34.3 | 74.3 | count, sign and quantizer input difference |
| step response | 74.3 | 180.3 | 26 cycles, the model's settling to 30 % takes 24 |

The fits are being cut separately, and a later run of them (loop-step bench at tt) took about
13 minutes of wall time. Even at 3 minutes of fits the transistor run would have to end
near 130 ns, which leaves about 14 cycles after the step, while the model's loop needs about 24
cycles to settle to 30 % of a phase step and the transistor loop needs more.

## 3. Changes made

The reference now runs at 1 GHz between the divider's first and last release instead of 250 MHz,
which moved the last release from 43.7 ns to 28.2 ns (the logic's command link times out after
64 reference cycles, and the handover takes about 23). The phase step follows the ten compared
cycles at once, and the frequency write that used to wait about 18 cycles for the loop is left
out, as the note on the step's design describes. The bench's Verilog ends the run half a cycle
after its last needed reference edge, and the deck stops there. The plan runs on the model are
two, one for each sign of the step. Together these cut the transistor run from 305 ns to 180 ns.

## 4. What stays open

The bench meets its budget only with a response window too short to measure settling to 30 % of
the step. Either the budget or the measure of agreement must change. Settling to a larger share
of the step, a wider loop bandwidth, or a cheaper transistor deck (a lower cost per nanosecond)
would each bring the run within budget, and none is made here.

## 5. Later changes: fits side by side, the loop bench first, three cycles after the step

The next revision cut the bench's wall time without cutting what it measures:

- The band table runs in four parts side by side (four bands each), the three codes of the local
  fit in three runs side by side, and the block fits beside them (the retimer first, then the
  other five blocks side by side). Each core run solves its own operating point (about a minute
  of CPU at ff), so the parts cost more CPU than one run, for a shorter wall time.
- Every ngspice process of every bench takes one of as many slots as there are cores
  (benches/spice.py). signoff runs at most eight bench jobs at once in the order of the
  specification's rows, so the loop bench at ff, whose transistor run is the longest, is queued
  behind the osc, model and loop benches at the other corners. Its runs take free slots first,
  then the osc bench's (whose end lets it start), then the loop bench's at tt and ss, then the
  model bench's. In a CI run with the osc bench first and the loop bench at ff second, the loop
  bench at ff was queued 4 minutes and its fits took 11 minutes behind the osc benches' runs.
- Tried and taken back: the whole core's operating point without gmin stepping at tt and ff (18
  and 22 s of CPU against 25 and 60 s; at ss it fails that way). With it and the band table in
  eight parts, the loop bench's transistor run at ff stopped at 6.17 ns with a 3.6e-24 s step
  (CI run on commit 78485b1), the time-step collapse of note "ngspice: time-step collapse at a
  reference edge", met again with other event times. The benches went back to the decks and fits
  of the CI run on commit a814e17, whose transistor runs reached their ends at every corner.
- The transistor run keeps three cycles after the phase step instead of six: the peak comes at
  the step itself (19.57 ps against a 19.63 ps step at ff in the CI run on commit e0dbc22).

A run of the loop bench at ff with the band table in four parts, the local fit's codes side by
side and the block fits still one after the other (`QUADCLOCK_CORNER=ff python3 benches/bench.py
loop`, beside the model bench at ff and the plain frequency step at tt) took 45.1 minutes: 12.3
minutes of fits and 33.0 minutes of CPU for the transistor run of about 89 ns at the 2.9 ps step
(22 s of CPU per simulated ns with two or three other runs on the machine). The transistor
run sets the floor of the bench at ff: its first 29 ns are the register writes and the logic's
handover to the divider's clock (releases at 5.5 and 29.2 ns), which the logic's sequence fixes.

## 6. Later changes: one operating point, builds beside the fits

Every run of the whole core starts from the same operating point, with the ring off and every
code at zero. Solved from nothing it takes gmin stepping, about 4000 Newton iterations (29 s of
CPU at ff on an idle machine for a tuning deck, 57 s for the transistor deck). Started from that
point as a nodeset, the transistor deck at ff converged in 13 iterations (0.9 s) to within
12 µV of its own solution, at the output buffer's drive node. These figures are transistor
operating points of the first band table deck and the transistor deck of the loop bench at ff
from the CI run on commit 7dcb5ff, each rerun alone with `ngspice -b` and only an operating point. One operating point run of the
core now solves the point beside the block fits, and the band table's, the local fit's and the
transistor run's decks take it as nodesets. The transistor run's logic no longer takes its plan
as Verilog parameters: the bench writes transistor_plan.hex into each run folder, and one
library, built beside the fits with the model's, serves every run of the corner.

The run below is `make loop CORNER=ff` (transistors, every block, the transistor run at 2.9 ps),
beside an osc and a model bench.

| part | CI run on commit 7dcb5ff, wall min | this run, wall min |
|---|---|---|
| operating point run | none | 0.9 |
| band table, four runs | 2.7 | 2.2 |
| local fit, three runs | 3.7 | 3.3 |
| builds after the fits | 1.1 | none |
| transistor run, CPU min | 32.8 | 28.8 |
| whole bench | 40.3 | 35.6 |

The figures did not move beyond the run's own repeat: transistor_worst_difference_ps 8.04 (8.06 in
CI), peak_error_pct 5.7 (5.7), count and sign errors 0, band 2, fine code 812.4. The local fit
gained little, because its six nanoseconds for the buffers' self-bias, not its operating point,
set its length. A second run at ff, alone on the machine, let the band table's four runs solve
the point themselves and gave the later runs the point printed in the first one's log. Its band
table took 4.5 minutes of wall time against 3.1 for the operating point run and the band table
above, and its fits 31.2 minutes of CPU against 23.7, so it was stopped in its transistor run and
the separate operating point run kept. The loop bench at ff remains the floor of the sign-off: its transistor run
covers the register writes and the handover to the divider's clock (5 and 24 ns, fixed by the
logic's sequence), ten compared cycles and three after the step, about 89 ns at 15 to 22 s of CPU
a nanosecond at ff depending on the machine's load.
