# Divider count started before its REF edge in the model

The loop bench found the model slipping by about one ring period after a start with TRACK at ss,
where the path from the retimer through the interpolator and quantizer is longer than a ring
period (see the note on the model that slips a ring period after TRACK at ss).

Cause: the oscillator model started the divider's count on the first ring edge after its sampling
instant, which lies that path delay before the REF edge that releases the divider. With 293 ps of
interpolator delay at ss against a 245 ps period, the count could start on a ring edge before the
REF edge, a period earlier than the cells, which retime the release onto c0 after the REF edge.
Rerunning the loop bench's own ss start (its deck and block figures) showed the quantizer's pairing
jump by whole division cycles in the first cycles with the old model and not with the new one.

Fix: the model's origin now follows the ring's phase at the REF edge itself, so the count starts on
the first ring edge after that edge at every delay. The loop bench's ss comparison has not been
rerun with the fix. In the same start the divider's lead at the quantizer still grows by about
19 steps of T/64 a cycle over the first five reference cycles after TRACK, about the fractional part
of the ratio (16.3) in each cycle, and then returns; the cause of that was not looked into.
