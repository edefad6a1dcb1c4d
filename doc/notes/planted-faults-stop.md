# Planted circuit faults: runs of the faulty circuits stopped

## 1. What failed

In the CI run on commit b54b020 neither planted circuit fault was counted as caught. The
output-gate fault (tests/faults/osc_gate_pullups.patch) took duty_high to 66.9 % at tt and
75.0 % at ss, against at most 53 %, but at ff the osc bench's start-up run of the faulty circuit
stopped with "Timestep too small". The DAC fault (tests/faults/model_dac_fins.patch) took the cold
start to 26.0 µs at tt, against at most 20 µs, and left it at 12.7 µs at ss, and the model bench
then stopped in the faulty circuit's drift run at tt and in its rail fit at ff, each with "Timestep
too small". signoff counts a fault as caught only when its row has a value at every corner, so
both stand as listed misses in signoff/pending, and CI keeps running them.

## 2. Cause

Each stop is the time-step collapse of the note "Largest step at ff: the loop deck stops on a NaN
inside the core", met in a circuit that the benches were never tuned on. The DAC fault's threefold
fins also put the fine range at about six band steps, so its drift and rail runs sit far from the
codes the clean circuit uses. The output-gate fault was run by hand at ss only before it was
entered.

## 3. What is to be done

Each fault is to be run at every corner by itself before it enters the configuration again, and
changed where its runs stop, so that it fails its row at every corner and every run of the faulty
circuit ends. No bench is to be made to pass a run that stops.
