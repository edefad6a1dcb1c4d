# Bandwidth fitted to phase steps

## 1. What failed

The model bench gives the loop's bandwidth by two methods. The first is the loop equations with
K_DCO and NORM read from the model's logic after its own trim and K_PQ from its decisions. The
second is the same equations with the loop gain fitted to the model's own response. In the CI run
on commit 6ec6d24 at tt the equations gave 2.39 to 2.40 MHz at every ratio, while the gain fitted
to four reference phase steps of 8 ps gave 2.54, 2.84 and 2.27 MHz at ratios 11.2, 16 and 19.2, so
the two methods stood 18 % apart at ratio 16.

## 2. Cause

The fit was wrong, not the equations. The phase steps drove the 1-bit FDC outside the range in
which a linear quantizer gain describes it, and a fit that can only scale the loop gain turned
each departure into a gain error.

The runs below are development runs of the model loop (benches/model_loop.py) at tt, not a bench
command. They take the tt block figures of the model bench (rail pole 25.7 GHz, retimer 24.3 ps,
interpolator 183 ps, quantizer offset 0.375 ps, bias settling 378 ns, divider high for 35.5 to
57 % of its cycle) with bands 0.48 GHz wide (0.47 MHz/LSB), and they close the loop at once from a
state written before TRACK, as the bench's step runs did. Each case ran from four start phases of
the ring. The table gives the fitted loop-gain scale, where 1 is the equations' own gain, with the
gains of commit 742c302 (K_P 115/256).

| stimulus | ratio 11.2 | ratio 16 | ratio 19.2 |
|---|---|---|---|
| four steps of 8 ps, each held 250 cycles (the bench's) | 0.95 to 0.97 | 1.05 to 1.11 | 0.89 to 1.00 |
| four steps of 16 ps, each spread over 16 cycles | 0.95 to 0.99 | 1.09 to 1.12 | 0.99 to 1.07 |

Three effects add up.

1. Overload. Each decision moves the divider edge by one interpolator step (5.6, 3.9 and 3.3 ps at
   ratios 11.2, 16 and 19.2), so the FDC follows the reference by at most one step a cycle. A step
   of 8 ps is 1.4, 2.0 and 2.5 interpolator steps. After each edge D holds one value for a few
   cycles, and at ratio 16 the averaged response started about two cycles later than the
   equations' response. A fit of the gain alone answers that lag with more gain.
2. The slow mode at the integer ratio. Steps spread over 16 cycles stay inside the FDC's range,
   yet ratio 16 still read 9 to 12 % high. Between edges the phase is held for 250 cycles, and the
   integral path settles through errors smaller than the FDC's limit cycle (about ±6 ps at ratio
   16). At the integer ratio the modulator adds only its LSB dither, D alternates, and the slow
   overshoot came out weaker than the equations give: the 0.5 MHz component of the record was 1.04
   times the reference's against 1.13 in the equations, while ratios 11.2 and 19.2 gave 1.13. The
   fit read the missing overshoot as a faster loop.
3. Start phase. Each of the four edges met the limit cycle at its own phase, so the fitted scale
   moved by up to 11 % with the ring's start. Smaller steps were worse: sixteen steps of 2 ps gave
   0.77 and 1.57 from two starts.

A cycle-by-cycle model of the registers (the one in tests/test_loop_equations.py) with a 1-bit
quantizer in place of K_PQ reproduced the bias of the step fit (1.00 to 1.16 at ratio 16), and
with the linear quantizer the same fit returned the equations' gain exactly.

Small tones show that the equations hold. A single reference tone of 8 ps in the same development
runs gave the closed-loop gain listed below, model against equations, and the phases agreed
within 3 degrees. K_PQ moves the equations' bandwidth by only 6 % from 30/T to 60/T, which rules
out the K_PQ estimate as the cause.

| tone | ratio 11.2 | ratio 16 | ratio 19.2 |
|---|---|---|---|
| 1 MHz | 1.051 against 1.063 | 1.022 against 1.063 | 1.062 against 1.064 |
| 2.4 MHz | 0.700 against 0.706 | 0.683 against 0.704 | 0.713 against 0.706 |
| 4 MHz | 0.490 against 0.475 | 0.458 against 0.473 | 0.478 against 0.475 |

## 3. Fix

The bench drives the reference with three tones of 4 ps at 1.5, 3 and 6 MHz, each a whole number
of periods in a record of 2000 cycles that follows 250 cycles of lead. The REF edge then moves by
at most 1.1 ps a cycle, a third of an interpolator step at 4.8 GHz. The closed loop's gain and
phase at each tone are taken from the ring's delay over the record, and the loop-gain scale is
the least-squares fit of the equations' closed loop to the three values. The three ratios run
side by side. bw_min_mhz, bw_max_mhz and peaking_db take the least and largest of both methods.

In development runs as above with K_P 148/256 (commit 3851dba), twelve runs (three ratios from
four starts each) gave scales of 0.97 to 1.03. Tones of 2 and 6 ps and a record of 4000 cycles gave
0.96 to 1.03 over 36 more runs, while the old steps at the same gains gave 0.86 to 1.22.

## 4. Result

The model bench at tt (`make model CORNER=tt WORKERS=3`, commit e24328d, model) gave the figures
below. The bench at ss and ff has not been run with the tones.

| ratio | equations, MHz | fitted to the tones, MHz | difference | fitted scale |
|---|---|---|---|---|
| 11.2 | 3.003 | 2.945 | -1.9 % | 0.982 |
| 16 | 2.996 | 3.028 | +1.1 % | 1.010 |
| 19.2 | 3.002 | 2.940 | -2.1 % | 0.981 |
