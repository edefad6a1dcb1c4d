# Two Verilated libraries in one ngspice run

The first settling run loaded the product logic and the behavioural blocks as two d_cosim
libraries, and ngspice died with a segmentation fault before the first time step.

Cause: every library that `ngspice vlnggen` builds exports the same symbols (the Verilated class
is always called Vlng), so the second library's calls land in the first one's code.

Fix: the model loop builds the logic and the behavioural blocks into one library
(model/blocks/settle_model.v), which reads the product RTL unchanged. The transistor runs load
the logic alone. Any later run that needs more Verilog adds it to that one library.
