# Decisions of the model against its largest time step

The model's first runs with largest steps of 25, 100 and 400 ps gave different decisions from the
first reference cycle after the divider's release, with quantizer inputs up to 42 ps apart
between the 25 ps and the 400 ps run.

Cause: three timings in the deck followed the time steps instead of the circuit. The rail's
transients after a band, enable or large code change were integrated with whatever step the
simulator had, and a band change took effect where the bridged band bits crossed half their
swing, between two time points. The logic's REF clock was the reference seen through a threshold
bridge, one time step late, and the band and enables change on that clock. A divider event reached
the logic up to one step after the oscillator's phase had reached its goal, and the fine code
follows each event.

Fix: the oscillator model bounds its time step while the rail settles (to keep each transient's
phase error near 1e-6 cycles) and lands a time point on each divider event. Bands are weighted
by their bits' voltages, and the band and enables are bridged with 1 ps edges, so a band change
settles from a breakpoint. The reference has a corner at half its swing, so the logic's clock
edge is a breakpoint.

The check is `python3 benches/model_bench.py steps` (model, tt, stand-in tuning, one start with
TRACK at ratio 16 and 977 decisions after the release), against the run with a 25 ps largest step:

| largest step | identical decisions | largest difference of the quantizer input before the first change | CPU, min |
|---|---|---|---|
| 50 ps | 690 | 0.061 ps | 0.11 |
| 100 ps | 977 | 0.061 ps | 0.08 |
| 200 ps | 690 | 0.061 ps | 0.07 |
| 400 ps | 690 | 0.131 ps | 0.07 |
| 800 ps | 690 | 0.228 ps | 0.06 |

The runs part only at a decision whose input lies within the integration error of about 0.1 ps,
and once parted they differ as two runs with different start phases do. The model benches use a
largest step of 400 ps.
