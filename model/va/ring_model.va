// -----------------------------------------------------------------------------
// ring_model.va: behavioural quadrature oscillator, code to frequency
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module ring_model(code, c0, c90, c180, c270);
    inout code, c0, c90, c180, c270;
    electrical code, c0, c90, c180, c270;
    electrical x, y, rail;

    // tuning fit at the corner: f = f0 + k1*code + k2*code^2
    parameter real f0     = 4.0e9;
    parameter real k1     = 0.4e6;
    parameter real k2     = 0.0;
    parameter real f_rail = 30e6;
    parameter real vhigh  = 0.7;
    parameter real gain   = 6.0;
    parameter real x0     = 1.0;
    parameter real y0     = 0.0;

    real kick, frequency, omega, square, radius, pull, level;

    analog begin
        // rail pole between the fine code and the frequency
        I(rail) <+ 1e-12 * ddt(V(rail)) + 1e-12 * `M_TWO_PI * f_rail * (V(rail) - V(code));
        I(code) <+ 0.0;

        frequency = f0 + k1 * V(rail) + k2 * V(rail) * V(rail);
        omega = `M_TWO_PI * frequency;

        // harmonic oscillator held at unit radius
        square = V(x) * V(x) + V(y) * V(y);
        radius = sqrt(square + 1e-4);
        pull = 0.05 * omega * (1.0 - square);
        I(x) <+ 1e-12 * (ddt(V(x)) + omega * V(y) - pull * V(x));
        I(y) <+ 1e-12 * (ddt(V(y)) - omega * V(x) - pull * V(y));

        // start on the unit circle
        kick = 2.2e11 * exp(-($abstime / 5e-12) * ($abstime / 5e-12));
        I(x) <+ -1e-12 * kick * x0;
        I(y) <+ -1e-12 * kick * y0;

        // four phases, rising at 0, 90, 180 and 270 degrees
        level = 0.5 * vhigh;
        V(c0)   <+ level * (1.0 + tanh(gain * V(y) / radius));
        V(c90)  <+ level * (1.0 + tanh(-gain * V(x) / radius));
        V(c180) <+ level * (1.0 + tanh(-gain * V(y) / radius));
        V(c270) <+ level * (1.0 + tanh(gain * V(x) / radius));
    end
endmodule
