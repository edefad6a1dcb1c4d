# Sleep: ring stopped six cycles after the output gate closed

A trial of the sleep entry lowered out_en with the SLEEP command and stopped the ring where the
command link of SLEEP_SEND finished, as before the output gate existed. In the logic bench's sleep
case ring_en fell 6.0 REF cycles after out_en, against the 8 cycles that the output buffers are
given to gate on a whole pulse.

Cause: the command record's request and acknowledge each cross a two-flop synchroniser, and in
TRACK, with CK_DIV near the reference rate, the link finished in six REF cycles. The link alone
does not give the lead.

Fix: the sequencer counts the cycles since out_en fell, and state SLEEP lowers ring_en only on
the edge after that count has reached 8, which is 9 cycles after out_en when the link is quicker.
The divider is still reset at the end of the link. In the logic bench on
commit f55e443 (`python3 benches/logic.py`, logic alone) ring_en fell 9.0 REF cycles after out_en.
The trial was run with `python3 benches/logic.py --case sleep` on that commit's sequencer with the
wait removed, and was not committed.
