# Sign-off netlist: the divider's clock-pin dummy left out

## 1. What failed

The first CI run after the clock phases were balanced stopped every bench that runs the core at
its operating point deck ("unknown subckt: xcore.xdl90 ... divider_clock_load"), so the osc
bench at tt and the model and loop benches at every corner gave no figure (`.ci/run` on a fresh
clone of commit a898a22). Outside signoff the same benches ran, because their cells.sp holds
every file of cells/.

## 2. Cause

Under signoff the benches read the cells from the netlist that signoff writes from the cells its
configuration lists, each with the subcircuits it instantiates. The dummy lived in
cells/divider.sp beside the divider, which does not instantiate it, so it was dropped.

## 3. Fix

The dummy is a cell of its own (cells/divider_clock_load.sp), listed in the configuration's
library and in the cells of every bench.
