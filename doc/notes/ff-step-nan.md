# Largest step at ff: the loop deck stops on a NaN inside the core

## 1. Result

The loop bench at ff takes a 2.9 ps largest step in its fits and in its transistor run alike, so
the ring's frequency error at the step is common to both, as at tt and ss with 4 ps. The runs at
ff had stopped on a NaN in one Newton iterate at the core's lightest nodes (the quantizer's sense
amplifier, the retimer's flops, the output gates' clock nets), and a cause was the missing
diffusion capacitance of the devices on those nodes, which the ASAP7 model cards do not carry
(section 9). With each such node given the capacitance of its drain and source diffusion, the
loop bench's transistor deck at ff ran through 30 ns at 3.5 and 4 ps and stopped at 5 ps, and the
band table's core deck ran through at 4 ps. The local fit's core decks still stopped at 4 ps, at a
node not yet found, so ff stays at 2.9 ps.

Sections 2 to 8 record the earlier trials, in which the stop was moved by steps of 2.7 to 2.9 ps
and by wire loads, without a cause.

## 2. How the runs stop

Every stop at a largest step above 2.9 ps ended the same way: "Timestep too small ... timestep =
5e-24: cause unrecorded" at 4 ps, which is the minimum step (1e-11 of the largest) cut once more by
eight. The step is cut by eight after each failed Newton solve, from the largest step down past the
minimum, so the solve fails at every step size. With `set ngdebug` ngspice prints the reason,
"non-convergence, node xcore.xosc.xbias.en_b is nan", for every attempt.

The NaN comes from one Newton iterate that runs away. ngspice's OSDI interface evaluates the
devices at the previous iterate, not at a prediction from the accepted time points, so once an
iterate holds a NaN every retry starts from it and the run cannot recover. The named node is only the first unknown in
ngspice's order: en_b is the first node of the first subcircuit after the supplies and the two
enables. With the bias cell's enable fed through 1 kΩ the same stop named en_bias instead, which
had become the first unknown, and once ngspice reported a singular matrix at the internal drain
node of the quantizer's dummy load device Npdp.

The last accepted point before the stop at 1.042 ns (the first reference edge, ring off) showed
where the run went wrong. In the 4 ps step before it refs rose from 0.016 to 0.382 V, and the sense
amplifier's nodes stood above the 0.735 V supply (x2 at 0.828 V, o2 at 0.793 V, x1 at 0.781 V,
o1 at 0.788 V). These nodes carry 0.15 fF of wire each. With 1 fF added on x1, x2, o1, o2 and tail
(a diagnosis only, the quantizer is not changed) the run passed every register write and stopped at
6.10 ns as the ring started, where the retimer's flops (nq, ny) and the clock phase c90 moved most
in the last accepted step. The sense amplifier needs all five: with tail alone or x1 and x2 alone the run
stopped at the falling reference edge at 1.129 ns, with o1 and o2 alone at 1.042 ns.

## 3. Trials

The trials below are the transistor deck of the loop bench at ff (`make loop CORNER=ff WORKERS=3`
on commit 742c302, every analog block on transistors, the logic through d_cosim, started from the
solved operating point), copied and rerun with `ngspice -b`, one thread each, two or three side by
side on a loaded machine. Each ran to its first stop or to the time given, and CPU is ngspice's own
total analysis time. The reference bridge's first edge starts at 1.02 ns, its second (falling) at
1.145 ns, and the ring starts at 5.55 ns.

| largest step | change against the bench's deck | stopped at, ns | CPU |
|---|---|---|---|
| 2.9 ps | none | reached 40 | 460 s, 6.5 s/ns before the ring starts, 12.5 s/ns after |
| 4 ps | none | 1.042 | |
| 3.99 ps | none | 1.042 | |
| 4.01 ps | none | 1.042 | |
| 3.5 ps | none | 6.169 | |
| 3.3 ps | none | 8.054 | |
| 4 ps | 10 fF on ref_in (2 ps behind the 200 Ω source) | 1.046 | |
| 4 ps | clk_ref loaded with 20 fF, as in the quantizer's block fit, not 2 fF | 1.046 | |
| 4 ps | adc bridges with thresholds at 0.45 and 0.55 of the supply | 1.042 | |
| 4 ps | bias cell's enable fed through 1 kΩ with 1 fF | 1.042 | |
| 4 ps | enable through 1 kΩ and 10 fF on ref_in | 1.133 | |
| 4 ps | 10 or 20 Newton iterations a point, not 100 | 1.042 | |
| 4 ps | gmin 1e-9 | 1.042 | |
| 4 ps | xmu 0 (backward Euler) | 1.042 | |
| 4 ps | xmu 0.25 | 1.038 | |
| 4 ps | gear | 1.042 | |
| 4 ps | cshunt 0.1 fF on every node | 1.695 | |
| 4 ps | chgtol 1e-16, so the error check sets the step | 1.688 | |
| 4 ps | chgtol 1e-17 | stopped by hand at 6.86 | 40 s/ns with the ring running |
| 4 ps | chgtol 1e-18 | stopped by hand at 6.24 | 37 s/ns with the ring running |
| 4 ps | gear, chgtol 1e-18 | stopped by hand at 4.91 | 23 s/ns before the ring starts |
| 4 ps | diagnosis: 1 fF on the sense amplifier's x1, x2, o1, o2, tail | 6.103 | |
| 4 ps | diagnosis: 1 fF on tail | 1.129 | |
| 4 ps | diagnosis: 1 fF on x1, x2 | 1.129 | |
| 4 ps | diagnosis: 1 fF on o1, o2 | 1.042 | |

The 2.9 ps step also carried the record that the loop bench is to keep: the same deck with
done_after raised from 13 to 36 (ten compared cycles, the phase step, 26 cycles after it) reached
its done signal at 181.4 ns in 2228 s of CPU (12.3 s a simulated nanosecond on this machine, beside
two other runs). Its ten compared cycles were those of the bench's run, with no count or sign error
and a largest quantizer input difference of 8.04 ps.

With the error check active the runs passed the first reference edges but cost about three times
the fixed 2.9 ps step once the ring ran.

## 4. Span before the first compared edge

The table below is the 2.9 ps run of section 3, read with benches/run_spans.py (its log and
transistor_plan.hex). The placing offset is the plan's, so the span ends where the reference event
is placed, about 30 ps before ref_in crosses mid-supply.

| span | from, ns | to, ns | length, ns | set by |
|---|---|---|---|---|
| register writes | 1.00 | 5.55 | 4.55 | 18 REF cycles at 4 GHz, up to TRACK and the first release |
| ring start and first division | 5.55 | 7.88 | 2.33 | the ring's start and the divider's first count |
| CK_DIV crossing | 7.88 | 24.45 | 16.58 | five CK_DIV edges: the CK_DIV reset synchroniser, the request synchroniser, the capture |
| REF side of the handover | 24.45 | 29.17 | 4.72 | five REF cycles at 1 GHz: acknowledge synchroniser, link done, two reset cycles |
| first division after the release | 29.17 | 31.49 | 2.32 | the divider's first count |
| placing offset | 31.49 | 35.39 | 3.90 | one division cycle, to meet the second interpolator edge |

Only the register writes and the REF side run on a clock of the bench's choosing. The writes cost
little, because the ring is off (6.5 s of CPU a nanosecond against 12.5), so halving them would save
about 15 s. For the REF side, a trial library whose reference goes back to 4 GHz once the logic's
CK_DIV side has taken the record (the bench's Verilog watching the acknowledge, the product logic
unchanged) released the divider at 25.80 ns instead of 29.17 ns. The first compared differences were
-3.0 and -6.5 ps against -4.3 and -7.6 ps of the unchanged run (2.9 ps largest step, 40 ns, 487 s
of CPU). The divider's reset pulse is then two REF cycles of 250 ps.

## 5. What stays open

A 4 ps step at ff needs the same diffusion capacitance in the cells that section 9 did not reach.
In the local fit's core decks at 4 ps the failing nodes were the divider's cell and flop nodes, then
(with the divider's diffusion added by hand as a diagnosis, every fin at 0.04 fF) the
interpolator's nodes (b, shut) at code 830, which then stopped sooner (2.75 ns), and the
quantizer's dummy first stages (dum1, dum2) on a divider edge at code 990, which stopped later
(10.17 ns) and with those stages loaded too ran through its 32 ns. The divider, the interpolator and the quantizer's first stages (refa, diva, dum1, dum2
alike) are to carry their diffusion too, and the loop bench at ff is then to be run at 4 ps.

The span before the first compared edge is set by the logic's handover on CK_DIV, and the record
at ff keeps it.

## 6. The sense amplifier's wire loads

The reference receiver (note "Quantizer: balance point moved by unequal input edges") sharpened the
edges that reach the quantizer at ff, and the loop deck at ff stopped at 2.9 ps as well, first at
1.71 ns (d with no load, now 5 fF) and then at 16.58 ns inside the sense amplifier. Variants of
the deck at ff (transistors, the logic through d_cosim), run by hand to 25 ns or to their stop,
are listed below.

| change against the deck of commit a2b4fd1 | stopped at, ns |
|---|---|
| none, 2.9 ps | 16.58 |
| 2.7 ps | 1.56 |
| gear, 2.9 ps | 6.44 |
| 0.3 fF on x1, x2, o1, o2 and tail, 2.9 ps | reached 25 |
| the same, 3.3 ps | 14.44 (refs, the retimer's flops) |
| the same, 4 ps | 5.93 |

The amplifier's internal nodes now carry the wire loads of their routing (0.2 fF on x1, x2 and
tail, 0.3 fF on o1 and o2). With them the loop bench ran through at ff in two runs by hand and in
the CI run on commit 49a400e, still at 2.9 ps, because 3.3 and 4 ps stop on the retimer's flops and
the reference edge. The transistor runs of that CI run cost 21.6, 20.8 and 31.9 minutes of CPU at
tt, ss and ff (records of 32, 35 and 38 cycles after the step), against 39.7, 33.3 and 57.9 minutes
in the CI run on commit 34d964d (34, 34 and 40 cycles), and the loop bench took 30.6, 27.8 and 37.6
minutes. The solver's iterations were not counted, so the share of the saving that the wire loads
account for is not measured.

## 7. The output gate's clock nets

With the output gate and its synchroniser flops in every output buffer, the loop bench's
transistor run at ff stopped again, at 10.44 ns, with the step collapsed to 3.6e-24 s and no cause
recorded (loop bench at ff on commit 4722d31's tree, folder transistor). A record of every node to
that time showed ordinary switching at the last accepted points, the fastest the output gates'
clock nodes (ck) and the quantizer's reference path. The deck was then run by hand to 14 ns in
four forms, listed below.

| change against that deck | stopped at, ns |
|---|---|
| none | 10.44 |
| the dummy output buffers without their flops and clock | 10.44 |
| the gates held for the operating point (.ic), as the decks now do | 10.44 |
| 0.3 fF on each output buffer's ck and ckb | reached 14 |
| 2.8 ps in place of 2.9 ps | reached 14 |

ck and ckb each run to both flops of their buffer, so they now carry 0.3 fF of wire in place of
the generic 0.15 fF, and ff keeps its 2.9 ps step. As in section 6, this moves the failure off
the run rather than explaining it.

## 8. Copies of CK_DIV's driver on x1 to x4

Once x1 to x4 carried copies of CK_DIV's driver with their 4.7 fF, the transistor run at ff
stopped at 10.44 ns once more, with the step collapsed and no cause recorded (loop bench at ff on
commit f8650bb, folder transistor). The deck was copied and rerun with `ngspice -b` at other
largest steps, as listed below.

| largest step | stopped at, ns |
|---|---|
| 2.9 ps | 10.44 |
| 2.8 ps | passed 178 ns of 317.5, then stopped by hand to free a core for CI |
| 2.7 ps | 18.44 |

The transistor run at ff now takes 2.8 ps (loop.TRANSISTOR_STEPS), and its fits keep 2.9 ps.
As before, this moves the failure off the run rather than explaining it, and a smaller step is no
safer than a larger one.

## 9. Diffusion capacitance on the fastest nodes

The ASAP7 model cards (7nm_TT.pm, 7nm_SS.pm, 7nm_FF.pm) set cfs and cfd to zero and give no
junction parameters, and no deck gives the devices junction areas or perimeters. The gate overlap
(cgso and cgdo, 0.16 nF/m over the 75 nm of gate a fin of 34 nm height and 7 nm width has) gives
0.012 fF a fin, and only to the device's own gate. A node between devices therefore carried its
gates and its 0.15 to 0.3 fF of wire and nothing for its diffusion, far less than in silicon. On
such a node one trap step of 3 to 4 ps could carry an iterate past the supply (section 2), and
the run failed there.

Each node that failed now carries a capacitor beside it for the drain and source diffusion of its
devices, at 0.04 fF a fin. The estimate is taken from the geometry of the kit (27 nm fin pitch,
54 nm contacted gate pitch, 21 nm gate, so 33 nm of diffusion between gates), as listed below.

| part, one fin of one drain or source | basis | fF |
|---|---|---|
| junction at the floor of the raised diffusion | 27 nm by 33 nm at about 10 fF/µm² against the doped sub-fin | 0.009 |
| trench contact to the two gates beside it | 27 nm wide, about 50 nm high, 8 nm of spacer with a permittivity near 5, two sides | 0.014 |
| raised diffusion to the gate beside it, and the contact's via | the fringe that the model's overlap leaves out | about 0.015 |
| total, rounded | | 0.04 |

A region that two devices in series share counts once. The capacitors are fixed values, neither
wire (wscale) nor drawn capacitors (cscale), and the wire loads stay as they were. The added
values are listed below.

| cell | node | diffusion | added, fF | wire, fF |
|---|---|---|---|---|
| quantizer | refs, divs | the buffer's two drains, 8 fins | 0.32 | 0.15 |
| quantizer | tail | the pair's shared source and the tail device's drain, 8 fins | 0.32 | 0.2 |
| quantizer | x1, x2 | input drain shared with the cross-coupled source, precharge drain, 5 fins | 0.2 | 0.2 |
| quantizer | o1, o2 | n drain, the two p drains shared, 4 fins | 0.16 | 0.3 |
| retimer flop | px | two drains and the clocked device's source, 4 fins | 0.16 | 0.15 |
| retimer flop | x | 4 fins | 0.16 | 0.15 |
| retimer flop | nx | shared, 2 fins | 0.08 | 0.15 |
| retimer flop | y | 6 fins | 0.24 | 0.15 |
| retimer flop | ny | shared, 4 fins | 0.16 | 0.15 |
| retimer flop | qb | 6 fins | 0.24 | 0.15 |
| retimer flop | nq | shared, 3 fins | 0.12 | 0.15 |
| retimer flop | pk | shared, 1 fin | 0.04 | 0.15 |
| output buffer | ck | 4 fins | 0.16 | 0.3 |
| output buffer | ckb | 2 fins | 0.08 | 0.3 |

refs and divs take the same load, so the sense amplifier stays symmetric. No device size changed.

The trials below ran on this tree at ff. The hand runs are the transistor deck of a loop bench run
at 2.9 ps (`make loop CORNER=ff WORKERS=3`, fits at 2.9 ps, every analog block on transistors, the
logic through d_cosim), copied with only its largest step and a stop of 30 ns changed, and run
with `ngspice -b`, one thread each, two or three side by side beside other helpers' runs. The
core decks are the band table's first part (7.2 ns) and the local fit's three codes (32 ns) of the
loop bench. Times per simulated nanosecond are wall time of the one-thread run where no CPU time
was recorded.

| deck | largest step | stopped at, ns | cost |
|---|---|---|---|
| loop transistor deck | 3.5 ps | reached 30 | 14.2 s/ns of wall time |
| loop transistor deck | 4 ps | reached 30 | 13.4 s/ns of wall time |
| loop transistor deck | 5 ps | 9.22, step collapsed, t0_b named | 9.6 s/ns of CPU |
| band table, first part, by hand | 4 ps | reached 7.23 | 164 s of CPU with the operating point |
| band table, four parts, in the bench | 4 ps | reached 7.23 each | |
| local fit, code 670, in the bench | 4 ps | reached 32 | |
| local fit, code 830, in the bench | 4 ps | 7.62, step collapsed, en_b named | |
| local fit, code 990, in the bench | 4 ps | 1.23, step collapsed, en_b named | |

The loop bench with 4 ps at ff (fits and transistor run) therefore failed in its local fit after
16.8 minutes, and ff stays at 2.9 ps, now for the fits and the transistor run alike. The node
ngspice named (en_b) is the first unknown of its list, not the failing node (section 2).

At the last accepted point of the local fit's code 990 at 4 ps (rerun by hand to its stop with
every node saved) the nodes outside the supply were inside the divider and the interpolator: the
first divider cell's pa1 at 0.796 V (0.764 V a step before), the second cell's xa at -0.077 V, the
node ny of the reset synchroniser's flop at -0.069 V and the interpolator's d3p at 0.812 V. These
are the same kind of node, stacked or precharged and carrying only wire, in cells that this change
did not touch.

The loop bench at ff with both steps at 2.9 ps (`QUADCLOCK_WORKERS=3 make loop CORNER=ff` on
commit 5d5fcdd) ran its band table and local fit through and gave the figures below (transistors,
block fits and loop fits), beside those of the CI run on commit b54b020 without the diffusion
capacitance.

| figure | CI run on commit b54b020 | this tree |
|---|---|---|
| retimer delay, ps | 18.1 | 20.1 |
| quantizer balance point, ps | 0.389 | 0.389 |
| quantizer hysteresis, ps | 0.250 | 0.250 |
| quantizer decision time for 1 ps, from the reference pin, ps | 43.1 | 47.1 |
| receiver delay, ps | 23.5 | 23.5 |
| band and fine code of 4.075 GHz (loop fit) | 2, 811.8 | 2, 811.8 |
| K_DCO at that code, MHz/LSB (loop fit) | 0.698 | 0.698 |

The quantizer's balance point and hysteresis did not move at the bench's resolution, because the
added load is the same on both sides of the sense amplifier. Its decision time grew by 4 ps and the
retimer's delay by 2 ps, the cost of the diffusion that silicon carries.

The diagnosis runs of section 5 are listed below (the local fit's core decks of the 4 ps bench
run, by hand, one thread each, 4 ps largest step).

| change against the bench's deck | code 830, stopped at, ns | code 990, stopped at, ns |
|---|---|---|
| none | 7.62 | 1.23 |
| divider's diffusion, 0.04 fF a fin on every node of its cells | 2.75 | 10.17 |
| the same and 0.16 fF on the quantizer's refa, diva, dum1 and dum2 | not run | reached 32, 13.7 s of CPU a ns |
