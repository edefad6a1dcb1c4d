// ------------------------------------------------------------
// core_model.sv: phase-domain ring, divider, interpolator, quantizer
// ------------------------------------------------------------
`timescale 1fs/1fs
module core_model (
    input  logic        ck_ref,
    input  logic [3:0]  band,
    input  logic [14:0] therm,
    input  logic [5:0]  binary,
    input  logic [4:0]  modulus,
    input  logic [5:0]  code,
    input  logic        bias_en,
    input  logic        ring_en,
    input  logic        div_rst,
    output logic        ck_div,
    output logic        d
);

    // ------------------------------------------------------------
    // constants
    // ------------------------------------------------------------
    localparam real STEP_FS      = 500000.0;
    localparam real RAIL_FS      = 5300000.0;
    localparam real BIAS_FS      = 150000000.0;
    localparam real CK_DIV_FS    = 60000.0;
    localparam int  EVENTS       = 16;

    localparam int X0_RISE     = 0;
    localparam int X0_FALL     = 1;
    localparam int INTERP_RISE = 2;
    localparam int INTERP_FALL = 3;
    localparam int READ        = 4;
    localparam int X5          = 5;

    // ------------------------------------------------------------
    // tuning: table of the band ends, K_DCO scaling and drift
    // ------------------------------------------------------------
    real low_hz  [16];
    real high_hz [16];
    real kscale   = 1.0;
    real drift_hz = 0.0;

    function automatic real tuning(input int band_code, input real fine_code);
        return low_hz[band_code] + fine_code * kscale * (high_hz[band_code] - low_hz[band_code]) / 1023.0;
    endfunction

    function automatic int dac_code();
        int total = binary;
        for (int i = 0; i < 15; i++)
            total += therm[i] ? 64 : 0;
        return total;
    endfunction

    // slope of the fine code in the band in use, Hz per LSB
    function automatic real kdco(input int band_code);
        return kscale * (high_hz[band_code] - low_hz[band_code]) / 1023.0;
    endfunction

    // ------------------------------------------------------------
    // ring phase, in cycles, piecewise linear between grid points
    // ------------------------------------------------------------
    real  phase_at   = 0.0;
    real  grid_time  = 0.0;
    real  frequency  = 0.0;
    real  bias_on_at = 0.0;
    logic bias_was   = 1'b0;
    bit   bias_settled = 1'b0;

    function automatic real phase_now();
        return phase_at + frequency * ($realtime - grid_time) * 1.0e-15;
    endfunction

    // ------------------------------------------------------------
    // events on the ring phase
    // ------------------------------------------------------------
    real event_phase [EVENTS];
    int  event_kind  [EVENTS];
    int  events = 0;

    task automatic push(input real at, input int kind);
        int slot;
        if (events == EVENTS)
            $fatal(1, "core_model: event list full");
        slot = events;
        while (slot > 0 && event_phase[slot - 1] > at) begin
            event_phase[slot] = event_phase[slot - 1];
            event_kind[slot]  = event_kind[slot - 1];
            slot--;
        end
        event_phase[slot] = at;
        event_kind[slot]  = kind;
        events++;
    endtask

    task automatic pop();
        for (int i = 1; i < events; i++) begin
            event_phase[i - 1] = event_phase[i];
            event_kind[i - 1]  = event_kind[i];
        end
        events--;
    endtask

    // ------------------------------------------------------------
    // divider and retimer state
    // ------------------------------------------------------------
    real  edge_at      = 0.0;
    real  next_edge_at = 0.0;
    int   length       = 16;
    int   latched      = 0;
    logic divided      = 1'b0;
    int   generation   = 0;

    task automatic start_cycle(input real divider_edge, input int cycle_length);
        edge_at = divider_edge;
        length  = cycle_length;
        push(divider_edge + 1.0, X0_RISE);
        push(divider_edge + 2.0, READ);
        push(divider_edge + 2.5, X5);
        push(divider_edge + 3.0, X0_FALL);
    endtask

    task automatic handle(input int kind, input int born);
        if (born != generation)
            return;
        case (kind)
            X0_RISE: begin
                #(CK_DIV_FS);
                if (born == generation)
                    ck_div = 1'b1;
            end
            X0_FALL:
                ck_div = 1'b0;
            INTERP_RISE:
                divided = 1'b1;
            INTERP_FALL:
                divided = 1'b0;
            READ: begin
                next_edge_at = edge_at + real'(modulus);
                start_cycle(next_edge_at, modulus);
            end
            X5: begin
                latched = code;
                push(next_edge_at + 1.0 + real'(latched) / 64.0, INTERP_RISE);
                push(next_edge_at + 1.0 + real'(length) / 2.0, INTERP_FALL);
            end
            default: ;
        endcase
    endtask

    // ------------------------------------------------------------
    // grid: frequency update and events due within the step
    // ------------------------------------------------------------
    real target;
    real bias_scale;
    real step_end;

    initial begin
        ck_div = 1'b0;
        d      = 1'b0;
        forever begin
            phase_at  = phase_now();
            grid_time = $realtime;

            if (bias_en && !bias_was)
                bias_on_at = $realtime;
            bias_was   = bias_en;
            if (!bias_en)
                bias_scale = 0.0;
            else if (bias_settled)
                bias_scale = 1.0;
            else
                bias_scale = 1.0 - $exp(-($realtime - bias_on_at) / BIAS_FS);
            target     = bias_scale * (tuning(band, real'(dac_code())) + drift_hz);
            if (!ring_en || target < 0.0)
                frequency = 0.0;
            else
                frequency = frequency + (target - frequency) * (1.0 - $exp(-STEP_FS / RAIL_FS));

            step_end = phase_at + frequency * STEP_FS * 1.0e-15;
            while (events > 0 && event_phase[0] <= step_end && frequency > 0.0) begin
                fork
                    automatic int  kind = event_kind[0];
                    automatic int  born = generation;
                    automatic real wait_fs = (event_phase[0] - phase_at) / frequency * 1.0e15;
                    begin
                        #(wait_fs);
                        handle(kind, born);
                    end
                join_none
                pop();
            end
            #(STEP_FS);
        end
    end

    // ------------------------------------------------------------
    // divider reset, released on the next ring cycle
    // ------------------------------------------------------------
    always @(posedge div_rst) begin
        generation++;
        events  = 0;
        ck_div  = 1'b0;
        divided = 1'b0;
    end

    // The first divider edge comes one modulus after the first ring cycle
    // that follows the release; the interpolator keeps the code it latched
    // before the reset.
    always @(negedge div_rst) begin
        generation++;
        events       = 0;
        next_edge_at = $ceil(phase_now()) + real'(modulus);
        start_cycle(next_edge_at, modulus);
        push(next_edge_at + 1.0 + real'(latched) / 64.0, INTERP_RISE);
        push(next_edge_at + 1.0 + real'(modulus) / 2.0, INTERP_FALL);
    end

    // ------------------------------------------------------------
    // quantizer: level at the REF edge, retimed on its falling edge
    // ------------------------------------------------------------
    logic decision = 1'b0;

    always @(posedge ck_ref)
        decision = divided;

    always @(negedge ck_ref)
        d <= decision;

endmodule
