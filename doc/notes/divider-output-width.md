# Divider: end of the output pulse on a clock edge

At 6.8 GHz and tt the end of out's high time came from the last cell's output, three
clock-to-q delays late, through an AOI and a four-high PMOS stack. It landed on a clock edge, the
low time came out at 3.04 periods and moved by a period between moduli.

Fix: the end of the pulse is taken from the first cell's output and the toggle node of the second
cell, one stage earlier. The low time is now 4 or 10 periods in every range. A later revision
sets the high time between 35 and 57 % of the cycle at every modulus from 10 to 21 (note "Divider:
output high for most of the short-range cycle").
