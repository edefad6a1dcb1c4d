# Outputs lost after a delay inside a d_cosim library

In the first model runs the fine code that reached the oscillator model differed from the code
that the logic printed (616 against 744), and ngspice printed "output scheduled with impossible
delay" several hundred times. In a small counter test the bridged outputs fell seven counts behind
the library.

Cause: d_cosim runs the library's own timed events only when ngspice accepts a time step, which is
after the time at which the event was due. An output that such an event changes is then in the
past; d_cosim reports the impossible delay and the change can be lost. The clock CK_DIV was raised
a retimer delay after each divider event with `#`, and every output of the logic follows CK_DIV.

Fix: no output of model_top depends on a delayed event. CK_DIV rises on the divider event itself,
in the same call, and only its falling edge, which nothing reacts to, is delayed. The retimer's
delay still enters the quantizer's decision, through the oscillator model's sampling time.
benches/model_loop.py fails a run whose log holds any of d_cosim's warnings about late output.

A second fault met on the way: a nonblocking assignment made inside an `always` block that also
starts a `fork ... join_none` never woke the block that waited on it under Verilator 5.046. The
divider now flags each new cycle from a separate `always @(posedge ck_div)` block.
