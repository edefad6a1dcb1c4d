# Lock cleared on legal frequency writes

With the gear raised to cover a write and the same-sign rule counting only in the widest gear,
every write from 3 to 40 MHz still cleared lock in the logic bench (writes_3_to_40_mhz, tt,
development table).

Cause: the loop turns a frequency step into fine code through its proportional path, about
0.18 MHz for each step of T/64 of phase error, so the phase error reached 11 steps after a 3 MHz
write and 158 steps after 40 MHz. It stayed outside the lock window of 8 steps for more than 64
cycles while the integral caught up, and the window rule cleared lock.

Fix: a write is computed before it is sent. The sequencer works out the fine code step
dR NORM 2500/2^30 LSB from the trimmed gain, checks that the code stays inside the fine range,
and sends the ratio, the code step and the covering gear in one record, which the CK_DIV domain
applies on one edge. The loop then corrects only the trim's error, and the writes of 3 to 50 MHz
keep lock. The ratio reaches the accumulator about 25 REF cycles after the write.
