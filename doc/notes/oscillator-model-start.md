# Behavioural oscillator that would not start

The first Verilog-A oscillator failed its operating point, and a second version found one but never
oscillated.

Cause: the amplitude control used the radius sqrt(x^2 + y^2), whose derivative is infinite at
the origin, where the operating point search starts. With that removed, the origin is a valid
operating point and nothing moves the state off it, because OpenVAF models have no initial
conditions and `analysis("static")` did not select the start-up branch in ngspice.

Fix: the control works on the squared radius, the output normalisation adds a small constant
under the root, and a short current kick in the first picoseconds ($abstime, continuous in time)
puts the state on the unit circle. The oscillator then starts at phase zero in every run.
