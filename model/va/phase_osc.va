// -----------------------------------------------------------------------------
// phase_osc.va: phase-domain oscillator with reference sampler
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Every state below is an integrator written as a node current. The scale
// SCALE keeps those currents far from the simulator's tolerances, and the
// deck turns the truncation-error check off, so the time step is set by the
// largest step and the breakpoints alone.
`define SCALE 1.0e-6

// Track-and-hold gates switch on a control voltage leaving exactly zero. A
// source or bridge ramp starts on a breakpoint, where the simulator takes
// one backward-Euler step, so a hold keeps the value at that breakpoint. A
// gate that is at zero only on that breakpoint tracks in one step there.
`define GATE_LEVEL 1.0e-9

// Tracking time constant. It must stay far below any time step so that a
// held value is the tracked value at its breakpoint to within 1e-9 steps.
`define TRACK_RATE 1.0e21

// Phase error allowed for each rail transient, in cycles times 12. The step
// is bounded while the rail settles, so that the phase the quantizer sees
// does not depend on the largest step of the run.
`define PHASE_ACCURACY 1.2e-5

// A divider event is found within this time after the phase reaches the
// goal: the step is bounded to land on it, because the logic's outputs, the
// fine code among them, follow each event.
`define EVENT_LANDING 0.1e-12

// Phase leak, only there to give the operating point a solution.
`define LEAK_TIME 1.0e6

// The held phase leaves as 18 bits in 1/64 of a step of T/64, modulo
// 64 cycles; the divider's events are compared modulo 64 cycles.
`define HELD_SCALE 4096.0
`define HELD_WRAP  262144.0
`define CYCLE_WRAP 64.0
`define BIT(value, weight) (floor((value) / (weight)) - 2.0 * floor((value) / (2.0 * (weight))))

module phase_osc(en_bias, ring_en, div_run, ref, drift,
                 band0, band1, band2, band3,
                 fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9,
                 goal0, goal1, goal2, goal3, goal4, goal5,
                 passed, frequency, phase, sample, origin,
                 held0, held1, held2, held3, held4, held5, held6, held7, held8,
                 held9, held10, held11, held12, held13, held14, held15, held16, held17);
    input en_bias, ring_en, div_run, ref, drift;
    input band0, band1, band2, band3;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9;
    input goal0, goal1, goal2, goal3, goal4, goal5;
    output passed, frequency, phase, sample, origin;
    output held0, held1, held2, held3, held4, held5, held6, held7, held8;
    output held9, held10, held11, held12, held13, held14, held15, held16, held17;
    electrical en_bias, ring_en, div_run, ref, drift;
    electrical band0, band1, band2, band3;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9;
    electrical goal0, goal1, goal2, goal3, goal4, goal5;
    electrical passed, frequency, phase, sample, origin;
    electrical held0, held1, held2, held3, held4, held5, held6, held7, held8;
    electrical held9, held10, held11, held12, held13, held14, held15, held16, held17;
    electrical bias;

    // -------------------------------------------------------------------------
    // tuning: 16 bands between their fine-code ends, local fits win
    // -------------------------------------------------------------------------
    parameter real fine_full = 1023.0;
    parameter real low_0  = 1.9e9;  parameter real high_0  = 2.3e9;
    parameter real low_1  = 2.2e9;  parameter real high_1  = 2.6e9;
    parameter real low_2  = 2.5e9;  parameter real high_2  = 2.9e9;
    parameter real low_3  = 2.8e9;  parameter real high_3  = 3.2e9;
    parameter real low_4  = 3.1e9;  parameter real high_4  = 3.5e9;
    parameter real low_5  = 3.4e9;  parameter real high_5  = 3.8e9;
    parameter real low_6  = 3.7e9;  parameter real high_6  = 4.1e9;
    parameter real low_7  = 4.0e9;  parameter real high_7  = 4.4e9;
    parameter real low_8  = 4.3e9;  parameter real high_8  = 4.7e9;
    parameter real low_9  = 4.6e9;  parameter real high_9  = 5.0e9;
    parameter real low_10 = 4.9e9;  parameter real high_10 = 5.3e9;
    parameter real low_11 = 5.2e9;  parameter real high_11 = 5.6e9;
    parameter real low_12 = 5.5e9;  parameter real high_12 = 5.9e9;
    parameter real low_13 = 5.8e9;  parameter real high_13 = 6.2e9;
    parameter real low_14 = 6.1e9;  parameter real high_14 = 6.5e9;
    parameter real low_15 = 6.4e9;  parameter real high_15 = 6.8e9;

    parameter integer local_band_0 = -1;
    parameter real    local_f0_0   = 0.0;
    parameter real    local_k1_0   = 0.0;
    parameter real    local_k2_0   = 0.0;
    parameter integer local_band_1 = -1;
    parameter real    local_f0_1   = 0.0;
    parameter real    local_k1_1   = 0.0;
    parameter real    local_k2_1   = 0.0;
    parameter integer local_band_2 = -1;
    parameter real    local_f0_2   = 0.0;
    parameter real    local_k1_2   = 0.0;
    parameter real    local_k2_2   = 0.0;
    parameter integer local_band_3 = -1;
    parameter real    local_f0_3   = 0.0;
    parameter real    local_k1_3   = 0.0;
    parameter real    local_k2_3   = 0.0;

    // -------------------------------------------------------------------------
    // rail, bias and sampling
    // -------------------------------------------------------------------------
    parameter real    rail_pole     = 30.0e6;
    parameter real    bias_time     = 40.0e-9;
    parameter real    delay         = 100.0e-12;
    parameter real    phase_start   = 0.0;
    parameter integer release_count = 1;
    parameter integer settled       = 0;

    real code, goal, low, high, target, state_phase, count_start, lead, held, bias_level, settling;
    real bit0, bit1, bit2, bit3, weight, band_frequency;
    real bias_on, ring_on, track_ref, track_run;
    integer index;

    analog begin
        // fine code and goal from the bridged bits
        code = V(fine0) + 2.0 * V(fine1) + 4.0 * V(fine2) + 8.0 * V(fine3) + 16.0 * V(fine4)
             + 32.0 * V(fine5) + 64.0 * V(fine6) + 128.0 * V(fine7) + 256.0 * V(fine8) + 512.0 * V(fine9);
        goal = V(goal0) + 2.0 * V(goal1) + 4.0 * V(goal2) + 8.0 * V(goal3) + 16.0 * V(goal4)
             + 32.0 * V(goal5);

        // Bands are weighted by their bits' voltages, so a band change moves the
        // frequency smoothly over the bridge's ramp, not at a threshold that falls
        // between two time points.
        bit0 = min(max(V(band0), 0.0), 1.0);
        bit1 = min(max(V(band1), 0.0), 1.0);
        bit2 = min(max(V(band2), 0.0), 1.0);
        bit3 = min(max(V(band3), 0.0), 1.0);
        target = 0.0;
        for (index = 0; index < 16; index = index + 1) begin
            weight = ((index % 2) ? bit0 : 1.0 - bit0) * (((index / 2) % 2) ? bit1 : 1.0 - bit1)
                   * (((index / 4) % 2) ? bit2 : 1.0 - bit2) * (((index / 8) % 2) ? bit3 : 1.0 - bit3);
            if (weight > 0.0) begin
                case (index)
                    0:  begin low = low_0;  high = high_0;  end
                    1:  begin low = low_1;  high = high_1;  end
                    2:  begin low = low_2;  high = high_2;  end
                    3:  begin low = low_3;  high = high_3;  end
                    4:  begin low = low_4;  high = high_4;  end
                    5:  begin low = low_5;  high = high_5;  end
                    6:  begin low = low_6;  high = high_6;  end
                    7:  begin low = low_7;  high = high_7;  end
                    8:  begin low = low_8;  high = high_8;  end
                    9:  begin low = low_9;  high = high_9;  end
                    10: begin low = low_10; high = high_10; end
                    11: begin low = low_11; high = high_11; end
                    12: begin low = low_12; high = high_12; end
                    13: begin low = low_13; high = high_13; end
                    14: begin low = low_14; high = high_14; end
                    default: begin low = low_15; high = high_15; end
                endcase
                band_frequency = low + (high - low) * code / fine_full;
                if (index == local_band_0)
                    band_frequency = local_f0_0 + local_k1_0 * code + local_k2_0 * code * code;
                if (index == local_band_1)
                    band_frequency = local_f0_1 + local_k1_1 * code + local_k2_1 * code * code;
                if (index == local_band_2)
                    band_frequency = local_f0_2 + local_k1_2 * code + local_k2_2 * code * code;
                if (index == local_band_3)
                    band_frequency = local_f0_3 + local_k1_3 * code + local_k2_3 * code * code;
                target = target + weight * band_frequency;
            end
        end

        // bias start-up after enable; a settled start runs from the first step
        bias_on = min(max(V(en_bias), 0.0), 1.0);
        ring_on = min(max(V(ring_en), 0.0), 1.0);
        I(bias) <+ `SCALE * ddt(V(bias)) + `SCALE * (V(bias) - bias_on) / bias_time;
        bias_level = V(bias);
        if (settled != 0 && $abstime > 0.0) begin
            bias_level = 1.0;
            ring_on = 1.0;
        end

        // ring rail pole, frequency in GHz
        target = 1.0e-9 * target * (1.0 + V(drift)) * bias_level * ring_on;
        I(frequency) <+ `SCALE * ddt(V(frequency))
                      + `SCALE * `M_TWO_PI * rail_pole * (V(frequency) - target);
        settling = 1.0e9 * abs(target - V(frequency)) / (`M_TWO_PI * rail_pole);
        if (settling > 0.0)
            $bound_step(sqrt(`PHASE_ACCURACY / settling) / (`M_TWO_PI * rail_pole));

        // phase in oscillator cycles
        I(phase) <+ `SCALE * ddt(V(phase)) - `SCALE * 1.0e9 * V(frequency)
                  + `SCALE * V(phase) / `LEAK_TIME;
        state_phase = V(phase) + phase_start;

        // phase at the effective sampling instant, held while REF is above zero
        track_ref = (V(ref) > `GATE_LEVEL) ? 0.0 : 1.0;
        I(sample) <+ `SCALE * ddt(V(sample))
                   + track_ref * `SCALE * `TRACK_RATE
                     * (V(sample) - state_phase + 1.0e9 * V(frequency) * delay);

        // divider origin: the phase at the REF edge that releases its reset, so
        // that the count starts on the first ring edge after that REF edge
        track_run = (V(div_run) > `GATE_LEVEL) ? 0.0 : 1.0;
        I(origin) <+ `SCALE * ddt(V(origin))
                   + track_run * `SCALE * `TRACK_RATE * (V(origin) - V(sample) - 1.0e9 * V(frequency) * delay);
        count_start = floor(V(origin)) + release_count;

        // divider events: the phase has reached the goal, in cycles
        lead = state_phase - count_start - goal;
        lead = lead - `CYCLE_WRAP * floor(lead / `CYCLE_WRAP + 0.5);
        V(passed) <+ (lead >= 0.0) ? 1.0 : 0.0;
        if (track_run < 0.5 && lead < 0.0 && V(frequency) > 0.0 && abs(goal - floor(goal + 0.5)) < 1.0e-9)
            $bound_step(max(-lead / (1.0e9 * V(frequency)), `EVENT_LANDING));

        // held phase for the quantizer, as bits
        held = `HELD_SCALE * (V(sample) - count_start);
        held = held - `HELD_WRAP * floor(held / `HELD_WRAP);
        V(held0)  <+ `BIT(held, 1.0);
        V(held1)  <+ `BIT(held, 2.0);
        V(held2)  <+ `BIT(held, 4.0);
        V(held3)  <+ `BIT(held, 8.0);
        V(held4)  <+ `BIT(held, 16.0);
        V(held5)  <+ `BIT(held, 32.0);
        V(held6)  <+ `BIT(held, 64.0);
        V(held7)  <+ `BIT(held, 128.0);
        V(held8)  <+ `BIT(held, 256.0);
        V(held9)  <+ `BIT(held, 512.0);
        V(held10) <+ `BIT(held, 1024.0);
        V(held11) <+ `BIT(held, 2048.0);
        V(held12) <+ `BIT(held, 4096.0);
        V(held13) <+ `BIT(held, 8192.0);
        V(held14) <+ `BIT(held, 16384.0);
        V(held15) <+ `BIT(held, 32768.0);
        V(held16) <+ `BIT(held, 65536.0);
        V(held17) <+ `BIT(held, 131072.0);
    end
endmodule
