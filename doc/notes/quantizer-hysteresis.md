# Quantizer: balance point follows the last decision

The quantizer's balance point is not one value. With the divider edge exactly on the reference
edge, the flop repeated its previous decision, 1 after a 1 and 0 after a 0, in a run at tt with
a fixed 1 ps step (transistors, cycles of 4 ns, divider-minus-reference offsets of 4, 0, -4, 0,
4, -1, -4, 1, 4, -2, -4 and 2 ps). An offset of -1 ps after a 0 and +1 ps after a 1 were decided
correctly. The quantizer_balance bench does not set the decision before each offset, so it did
not show this.

The block fits now measure both thresholds, with an upward sweep in which every offset follows a
1 and a downward sweep in which every offset follows a 0, at a resolution of 0.25 ps
(block_fits.py, transistors). The thresholds are listed below as divider-minus-reference
offsets.

| corner | after a 1, ps | after a 0, ps | offset, ps | hysteresis, ps |
|---|---|---|---|---|
| tt | +0.125 | -0.875 | 0.375 | 0.5 |
| ss | +0.125 | -1.125 | 0.5 | 0.625 |
| ff | -0.125 | -0.875 | 0.5 | 0.375 |

The offset is the mean of the two thresholds with its sign turned, positive when the divider
edge must lead, and the hysteresis is half their distance.

Cause: not isolated. The set-reset latch loads the two amplifier outputs through devices whose
state depends on the last decision, which is the likely path.

Fix: none in the cell yet. The hysteresis stays inside the 2 ps allowed for the balance point,
but in the loop it acts as a dead band of about 1 ps around the lock point, so the block fits
return it as a figure of its own (quantizer_hysteresis).
