# Modes bench: the logic supply defined twice in the stop and start decks

## 1. What failed

Once the logic drivers on the code pins and the oe launch from a flop on CK_DIV were in the same
oscillator deck, the modes bench at ff failed in its stop run before any simulation, with
"vdd_logic ... device already exists, bail out" (modes bench at ff on commit 3359c31, by hand,
transistors). The stop and start runs of every corner build the same deck, so the bench would have
failed at tt and ss too.

## 2. Cause

The logic drivers bring the logic's supply source Vdd_logic into every oscillator deck, and the
oe launch brought its own source of the same name for its retimer flop, clock driver and output
stage. The two changes were made apart, and each deck ran alone before they met.

## 3. Fix

The oe launch now takes vdd_logic from the deck's logic drivers and defines no source of its own
(commit 8b8ac10), and tests/test_decks.py checks that an oscillator deck with the launch holds
exactly one Vdd_logic. The modes bench at ff then ran through on that commit, with stop_pulse
49.9 % and start_pulse 49.9 % (transistors), and at every corner in the run of .ci/run on commit
51c2b36.
