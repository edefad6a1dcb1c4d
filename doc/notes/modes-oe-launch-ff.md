# Modes bench at ff: the start with oe from CK_DIV stopped on a collapsed step

## 1. What failed

With oe launched from the logic's flop on CK_DIV (decks.oe_launch), the modes bench at ff ran its
tuning, pushing, sleep and standby runs and its stop (3 ns reached), and then its start run
stopped at 22.98 ns with "Timestep too small; time = 2.2982e-08, timestep = 2.5e-24: trouble with
node vdivider#branch" (`make modes CORNER=ff WORKERS=3` on the worktree at commit 1f96538 with only
documents and signoff/pending changed, transistors, 2 ps largest step). The request to open the
gate rose from 22.982 ns and the divider's edge 50 ps later, so the run stopped on the request's
own breakpoint, before oe moved. The same bench at tt on commit 756880d ran to its end.

## 2. Cause

Not yet confirmed. The step fell to a few times 1e-24 s at a source edge, the signature of note
"ngspice: time-step collapse at a reference edge": a breakpoint that lands a rounding error after
an accepted time point. The request and divider sources put breakpoints on whole picoseconds, and
the two bridges and the flop add events 0.1 ps after the crossings they see.

## 3. What is to be done

The request's and the divider's edges are to be moved off the step's grid (or the bridges'
delays set to a fraction of the step), the failing deck rerun by hand to confirm the cause, and
the modes bench then run at ff and ss. No bench is to be made to pass a run that stops.
