# Divider: output high for most of the short-range cycle

The divider's output was high for N - 4 periods below modulus 16 and N - 10 from 16, which is 11
of 15 periods (73 %) at modulus 15. The quantizer reads a lag correctly only while it is shorter
than the divider's low time, and a lead only while it is shorter than the high time, so the low
time of 4 periods bounded the lags it could read.

Cause: out was set by mo2, which stays high for a whole fo1 period (six clk periods at modulus 10),
and it was cleared a fixed four periods before the end of the short-range cycle, so the high time
grew with the modulus.

Fix: out is set by mo2 only during the first high phase of fo1, and it is cleared on the clk edge
that closes a low phase of fo0, while no signal of the chain moves. In the short range this is the
first such phase after mo1 falls, five or six periods after out rises (six when cell 0 swallows).
In the long range it is the phase with fo1 low and fo3 high, nine periods before the end of the
cycle. The chain itself is unchanged.

The high time of every modulus from 10 to 21 is given below, as measured by benches/divider_duty.sp
on transistors at ss with the clock at 5.8 GHz. The moduli alternate between the two ranges from one
cycle to the next.

| modulus | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| high periods | 5 | 6 | 5 | 6 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
| high at ss, 5.8 GHz, % | 49.5 | 54.1 | 41.2 | 45.8 | 35.4 | 39.7 | 43.4 | 46.8 | 49.7 | 52.4 | 54.8 | 56.9 |

The same bench gave the figures below at each corner, with the clock 5 % above the corner's fastest
band and a largest step of 4 ps.

| corner | clock, GHz | count errors | high, least to largest, % | clock to out, ps |
|---|---|---|---|---|
| tt | 7.3 | 0 | 35.4 to 56.9 | 35.1 |
| ss | 5.8 | 0 | 35.4 to 56.9 | 48.3 |
| ff | 9.2 | 0 | 35.4 to 56.9 | 26.3 |
