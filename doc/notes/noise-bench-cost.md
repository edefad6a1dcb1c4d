# Noise bench: CPU time over its budget

The noise bench (benches/noise.py, measure_sources) took 3.7 minutes of CPU at ff on one worker,
against about 3 minutes, before the edge path's thermal jitter was added to it. The kicked
transient (10 ns, 2.0 minutes at ff) was the largest part, and the held noise run took another
45 s.

Cause: most of the held run was spent in gmin stepping. Each of its twenty .noise analyses, and
each of the six operating points of the current run, solved its own operating point from a cold
start and needed it, because of the bias cell's start-up loop and the DAC's divided gate line.

Fix: a first op of each held deck prints every node voltage, and the deck runs again with them as
nodesets, which took the held noise run from 45 s to about 10 s. The kicked run uses sixteen
plain kicks instead of twenty (8.3 ns instead of 10 ns), and its double kicks now come three
periods after their partners, so a run whose frequency is a few tenths of a percent off the one
aimed at still lands them at the partners' phases. The edge path adds about 20 s. The bench then
took 2.26, 2.34 and 2.37 minutes of CPU at tt, ss and ff.

The kick response is now sampled at sixteen points of the cycle. The linearity figure, which
compares each double kick with the plain kicks interpolated at its phase, rose to 3 to 10 %
because it includes that interpolation. The ring line of the jitter estimate moved from 1.60 to
1.66 ps at tt, where the run also landed at fine code 853 instead of 812.
