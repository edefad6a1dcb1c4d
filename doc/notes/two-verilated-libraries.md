# Two Verilated libraries in one ngspice run

The first settling run loaded the product logic and the behavioural blocks as two d_cosim
libraries, and ngspice died with a segmentation fault before the first time step.

Cause: every library that `ngspice vlnggen` builds exports the same symbols (the Verilated class
is always called Vlng), so the second library's calls land in the first one's code.

Fix: every deck builds all of its Verilog into one library. The model loop's library
(model/blocks/model_top.v) holds the product logic, the host and the behavioural blocks, and the
transistor run's (model/blocks/transistor_model.v) holds the logic, the host and the bench's own
reference. Any later run that needs more Verilog adds it to its deck's one library.
