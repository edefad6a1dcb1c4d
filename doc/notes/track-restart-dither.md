# TRACK runs that did not repeat

Two runs started by TRACK from the same values and ratio gave different DAC codes, one LSB apart
in 29 of 200 division cycles (tests/rtl/tb_track.sv, handover_same_sequence), when one run had
been running before its TRACK.

Cause: TRACK restarted the MASH and its dither but not the first-order dither of the fine code's
fraction bits, and that dither kept running on the CK_DIV edges between the arming and the
divider reset, whose number depends on the clock phases.

Fix: arming clears the fine code's dither, and the dither only advances while the loop runs. The
DAC gets the integer part of the code while the loop waits for its release.
