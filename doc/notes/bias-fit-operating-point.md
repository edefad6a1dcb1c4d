# Bias fit: operating point at ss and ff, and the planted DAC fault at ff

## 1. What failed

The bias block fit of the model and loop benches (benches/block_fits.py, measure_bias) found its
operating point at ss and ff only after the deck was run again with the 100 MΩ node shunt, so one
deck a bench was run twice at those corners (CI run on commit e0dbc22, transistors). With the
planted fine-DAC fault (tests/faults/model_dac_fins.patch, three times the fins of every DAC
source) the same deck at ff stopped at its first time point with "trouble with node en_bias".
The model bench then gave no figure at ff, and signoff did not count the fault as caught, although
it moved cold_start at tt from 13.04 to 25.98 µs.

## 2. Cause

The deck solved an operating point with the bias disabled at -40 °C. Rerun here on the ff deck of
that CI run: with the 1 GΩ shunt the operating point failed with and without the fault; with the
100 MΩ shunt it converged without the fault and failed with it, so which shunt passes depends on
Newton's start point, as for the bias start-up bench (note "Bias: no operating point at ss and
-40 °C"). A first attempt started from the disabled state with uic and the fit's 2 ns step; it
stopped at its first time point at every corner. Two causes were found in the reruns: the supply
node had no initial value, so Cfilt, tied to vdd, started with the whole supply across it and the
gate line began at twice vdd (1.47 V at ff); and the first time step followed the 2 ns printing
step.

## 3. Fix

The deck starts from the disabled state with uic: the supply, the gate line and the switch side at
vdd, the timer empty, the 1 GΩ shunt, and a 1 ps printing step, which also bounds the first time
step; the largest step stays 2 ns. Rerun by hand on the decks of that CI run, each to 5 µs:

| corner | fault | bias settle, ns | CPU, s |
|---|---|---|---|
| tt | none | 377.7 (388.2 from the operating point with 100 MΩ) | 13.0 |
| ss | none | 654.3 | 11.1 |
| ff | none | 206.3 (212.9 in that CI run, after the 100 MΩ rerun) | 13.6 |
| ff | DAC fins × 3 | 206.4 | 12.4 |

The 100 MΩ fallback in benches/spice.py is removed, so an operating point that fails now fails
its bench.
