# Bias: no operating point at ss and -40 °C

The bias start-up bench (benches/bias_start.sp) stopped before its transient at ss with the
temperature set to -40 °C. Gmin stepping, source stepping and the transient operating point all
failed with the 100 MΩ shunt on every node.

Cause: not found. The circuit has a solution there, because the same operating point converged
with a 10 MΩ shunt, and with the 100 MΩ shunt once pbias alone was given a node set. Adding raw to
that node set made it fail again, so Newton's start point decides it. The 10 MΩ shunt is no
workaround, because it puts about 4 mV across the filter resistor and the gate line then settles
within 1 mV only after 1.0 to 1.5 µs.

Fix: the bench starts without an operating point (uic), from the disabled state. pbias and raw
start at vdd, the timer starts empty, and the other nodes settle in the 100 ns before enable. On the
cell with the 10 pF filter capacitor the gate line then settles within 1 mV in 97.8 ns at ss and
-40 °C (transistors, largest step 20 ps). On that cell the uic start left the settling time
unchanged at tt and 25 °C (217.0 ns), at tt and 125 °C (555.7 ns) and at ff and 125 °C (123.3 ns).
It moved from 65.4 to 67.0 ns at tt and -40 °C, from 96.1 to 106.7 ns at ss and 125 °C, and from
31.7 to 32.0 ns at ff and -40 °C.
