# Bias fit: operating point at ss and ff, and the planted DAC fault at ff

## 1. What failed

The bias block fit of the model and loop benches (benches/block_fits.py, measure_bias) found its
operating point at ss and ff only after the deck was run again with the 100 MΩ node shunt, so one
deck a bench is still run twice at those corners (CI run on commit e0dbc22, transistors). With the
planted fine-DAC fault (tests/faults/model_dac_fins.patch, three times the fins of every DAC
source) the same deck at ff stopped at its first time point with "trouble with node en_bias".
The model bench then gave no figure at ff, and signoff did not count the fault as caught, although
it moved cold_start at tt from 13.04 to 25.98 µs.

## 2. Cause

Not settled. The deck solves an operating point with the bias disabled at -40 °C, as the bias
start-up bench did before it was changed to start without one (note "Bias: no operating point at ss
and -40 °C"). The heavier DAC load on the gate line makes the first time point fail as well.

## 3. What was tried

The deck was started from the disabled state with uic, the gate line and the switch side at vdd and
the timer empty, as the start-up bench does. With the fit's 2 ns largest step it stopped at its
first time point at every corner, with and without the fault, so the change was reverted. A start
from the disabled state with a short step before enable is the next thing to try. Both cases stand
in signoff/pending.
