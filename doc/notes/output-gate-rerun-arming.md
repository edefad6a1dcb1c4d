# Output gate: shut at a rerun calibration's arming

A rerun calibration from TRACK kept out_en high through the searches and the arming, which holds
the divider in reset for two REF cycles. With oe retimed on CK_DIV, a held divider stops CK_DIV, so
oe cannot fall on a CK_DIV edge and div_rst clears it. With out_en high that clear would shut the
gate at any phase of the ring, which is the hazard that the retiming removes. This was found by
going through every path that raises div_rst, before any run.

Fix: the sequencer holds the divider only with the gate shut, so a rerun calibration lowers out_en
as it enters ARM_SEND, waits for oe to be seen low, and raises out_en again on the edge that
releases the divider. The logic bench's lock_loss_reference case, whose check still expected no
closing of out_en, then failed with one closing (uncommitted worktree before commit 8d20600), as
its relock reruns the calibration. Its check and those of lock_loss_rail and band_change_writes
now read oe and allow a gap of at most 16 REF cycles at the arming. In the logic bench on commit
8066641 (`python3 benches/logic.py`, logic alone) the longest gap was 9.8 REF cycles and every
case passed.
