# Buffers: duty following the ring's edge skew

With an RVT restorer fed back from its own output, the buffered duty moved by ±1.3 % when the
ring's rising and falling edges differed by 1.5 times. The restorer's edges were slow and uneven,
so their average drifted from their duty.

Fix: an SLVT restorer with a light load halved the effect. Closing the feedback over three
inversions reduced it further but oscillated with a quiet input at ff, so the resistor stays
around the restorer alone, which is a single stage and always stable.
