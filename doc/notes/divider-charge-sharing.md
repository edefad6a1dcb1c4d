# Divider: charge sharing onto the first-stage node

A 2/3 cell toggled without a clock edge at 2 GHz. With the clocked PMOS at the supply end of the
first TSPC stage, the top node of the logic stack dumped its charge onto x (0.23 V) when qb fell
while the clock was high, and y then leaked down.

Fix: the clocked PMOS sits next to x in every first stage, so the stack's inner node no longer
shares charge with x.
