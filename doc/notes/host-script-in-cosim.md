# Bus host script inside d_cosim

The first host read host_script.txt with $fopen and $fgets. Built into a d_cosim library with the
logic, it stopped ngspice at the first time step with "double free detected", and without
`--timing` every line it printed carried the time 0.

Cause: the d_cosim shim creates the Verilated context inside its setup function and frees it when
that function returns. $fopen keeps its file table in that context, so the first call writes
freed memory. $time also reads the context, and the shim only passes ngspice's time on to it when
the library was built with `--timing` and holds a timing control.

Fix: in a Verilated build the host runs awk through $system to turn the script into hex records,
checking every line as the Icarus path does, and reads them with $readmemh, which opens its file
itself. The command string is held in a string variable, because a string literal passed to
$system is limited to 256 characters. The host drives the bus 100 ps after the REF edge, which
gives the library its timing control, and the library is built with `--timing`. Icarus keeps the
$fopen path. tests/test_logic_host.py runs the same good and bad scripts in both simulators, and
tests/rtl/cosim_smoke.py runs the host inside ngspice. Icarus reads the string literal "\r" as r,
which split script lines at every r, so the host names blank characters by their codes.
