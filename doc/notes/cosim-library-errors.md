# Settings and errors inside the model's d_cosim library

The first block settings of the model were read with `$fopen` and `$fscanf`, and ngspice stopped
at the first transient step with "free(): double free detected". When the settings were then checked
with `$fatal`, a bad settings file left ngspice waiting on a lock for ever, with no CPU used and
no message.

Cause: the d_cosim shim frees the Verilated context when its setup returns (see the note on the
bus host script). The file table and Verilator's handling of `$fatal` and `$finish` both live in
that context.

Fix: phase_settings reads model_blocks.hex with `$readmemh`, and the file ends in a fixed closing
word, so a short or missing file is found. Every error in the model's own Verilog is printed as a
line that starts with "model: error:", and benches/model_loop.py fails the run on such a line.
Host scripts are checked in benches/model_loop.py by the rules of host.v before a deck is written,
because host.v stops on a bad line with `$fatal`, which in a deck would hang the run.
