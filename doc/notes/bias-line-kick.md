# Bias line: kick from switching the tuning array

The oscillator bench used to read its tuning points high at tt, by 0.12 % on band 0 at fine code 0
and by 1.0 % on band 15 at full scale. Each run started from the operating point with the ring
held, so its frequency was taken 3 to 6.5 ns after the ring's enable.

The cause is the gate line of the tuning array, not the ring. The operating point of pbias is the
same with the ring held and running (0.283489 and 0.283475 V at tt, band 7), but when the enable
switches the band legs on, their drains fall from the supply to the rail and couple into pbias
through the mirrors' gate capacitance. With the 10 pF filter capacitor that the bias cell then
had, pbias sat about 1 mV low and recovered with a time constant of about 260 ns, measured over
the first 23 ns of a run. A full step of the fine code kicked it by 0.15 mV in the same way. The
bias cell now has 120 pF, and the same start still reads band 15 at full scale 0.36 % high at tt
(6.839 against 6.814 GHz), with a recovery that its filter slows to microseconds.

Fix in the bench: each tuning point, and every duty and mismatch run, starts from an operating
point solved at its own code with the ring running, so pbias starts settled. The tables in
tuning.csv are therefore the frequencies that the ring holds once the bias line has recovered.

Open for the design: after the ring is enabled, and after every band or fine step, the ring's
frequency carries a tail of a few tenths of a percent that decays with the bias filter. The band
and fine searches count for 512 ns after 40 ns of settling, so their counts see part of it, and
the loop sees a small one at every step of the fine code.
