# Loop bandwidth below its centre

## 1. What failed

After the gain trim the loop equations gave 2.39 to 2.40 MHz at every corner and ratio, with
1.06 dB of peaking (model bench in the CI run on commit 6ec6d24, model). The specification asks
for 3 MHz ±30 %, so the loop sat 12 % above the lower limit of 2.1 MHz and 38 % below the upper
one.

## 2. Cause

K_P 0.45 (115/256 in the logic) and K_I 2^-8 at 0.4 MHz/LSB were chosen with a rail pole of
30 MHz, the plan's lower bound, for two to three cycles from decision to DAC and K_PQ of 30/T to
45/T. The model bench measures the rail pole at 15 to 36 GHz and K_PQ at 44 to 46/T, and the logic
has two cycles of delay. The rail pole's phase lag, which widened the loop, is therefore absent.
The table below gives the loop equations at ratio 16 with those gains (K_DCO 0.4 MHz/LSB, NORM
256).

| delay | rail pole | K_PQ | bandwidth | peaking |
|---|---|---|---|---|
| 3 cycles | 30 MHz | 30/T | 2.89 MHz | 1.18 dB |
| 2 cycles | 30 MHz | 45/T | 2.58 MHz | 1.11 dB |
| 2 cycles | 25.7 GHz | 45/T | 2.40 MHz | 1.06 dB |

## 3. Fix

K_P is raised to 148/256 (0.578) and K_I stays at 2^-8. NORM keeps its meaning (256 at
0.4 MHz/LSB), so the trim, the wake's integrator preset and the code step of a write are
unchanged, and only the proportional product in loop_filter.sv changes, one bit wider. Raising
K_I with K_P would keep the peaking lower at K_PQ 60/T but needs a finer integrator.

The loop equations (model/loop_equations.py, commit 3851dba) give the figures below over K_PQ
30/T to 50/T, K_DCO 0.2 to 1.3 MHz/LSB with its NORM, ratios 11.2, 16 and 19.2, and no rail pole or
one at 15 GHz. tests/test_loop_equations.py holds them, and tests/rtl/tb_track.sv measures the
logic's delay (two CK_DIV edges from D at the input to the fine code at the output).

| delay | bandwidth | largest peaking |
|---|---|---|
| 2 cycles | 2.97 to 3.19 MHz | 0.72 dB |
| 3 cycles | 3.22 to 3.49 MHz | 0.75 dB |
| 5 cycles | 3.93 to 4.34 MHz | 0.82 dB |

At K_PQ 45/T and two cycles the loop is at 3.01 MHz with 0.70 dB of peaking and 77 degrees of
phase margin. Peaking reaches 1.73 dB at K_PQ 60/T, where the FDC's own loop nears its limit.

## 4. Result

The model bench at tt (`make model CORNER=tt WORKERS=3`, commit e24328d, model) gave 2.94 to
3.03 MHz over both of its methods and the three ratios, with peaking of at most 0.72 dB. Relock
(0.844 µs) and cold start (13.47 µs) moved little from the CI run on commit 01cf59e (0.840 and
13.19 µs), and the logic bench (`make logic`, commit e24328d) passed all 17 cases. The bench at ss and ff has not been run with the new gain.
