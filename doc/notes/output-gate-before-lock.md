# Output gate: opened in TRACK before lock

A trial of the output gate raised out_en as soon as the sequencer reached TRACK. In the logic
bench's start-up case at tt the outputs started at 12.98 µs and lock came at 13.23 µs. After a
wake from standby they started 0.49 µs after WAKE and lock came at 0.76 µs, and after the TRACK
command they started 12 REF cycles after ring_en rose, inside the 50 ns that the output buffers'
AC-coupled bias takes to settle.

Cause: the gain trim steps the fine code by 4 LSB both ways with the filter held, so the phase
error leaves the lock window and TRACK is entered before lock is declared again. A wake closes the
loop in TRACK and declares lock after 64 in-window cycles. The TRACK command reaches TRACK about
11 cycles after it raises ring_en.

Fix: out_en rises on the first lock in TRACK, and only once ring_en has been high for 16 REF
cycles (64 ns). In the logic bench on commit f55e443 (`python3 benches/logic.py`, logic alone) the
outputs started one REF cycle after lock at start-up and after every wake, and 195 REF cycles after
ring_en after the TRACK command. The trial was run with `python3 benches/logic.py --case` for the
start-up, standby and TRACK cases on that commit's sequencer with the rule reduced to the state
alone, and was not committed.
