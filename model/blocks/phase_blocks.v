// -----------------------------------------------------------------------------
// phase_blocks.v: behavioural divider, interpolator and quantizer, phase domain
// -----------------------------------------------------------------------------
`timescale 1fs/1fs

// -----------------------------------------------------------------------------
// block settings, read from model_blocks.hex in the run folder
// -----------------------------------------------------------------------------
// The d_cosim shim frees its Verilator context after setup, so $fopen
// corrupts memory there; $readmemh reads without that context. Errors are
// printed for the bench to find, because $fatal hangs ngspice.
module phase_settings (
    output integer             retimer_delay_fs,
    output integer             interpolator_delay_fs,
    output integer             first_count,
    output integer             reference_period_fs,
    output integer             high_permille,
    output integer             stop_cycles,
    output integer             stop_after,
    output logic [64*16-1:0]   inl
);
    localparam int    WORDS = 72;
    localparam [31:0] CLOSE = 32'h600d5e75;

    logic [31:0] words [WORDS];

    initial begin
        for (int i = 0; i < WORDS; i++)
            words[i] = '0;
        $readmemh("model_blocks.hex", words);
        retimer_delay_fs      = words[0];
        interpolator_delay_fs = words[1];
        first_count           = words[2];
        reference_period_fs   = words[3];
        high_permille         = words[4];
        stop_cycles           = words[5];
        stop_after            = words[6];
        for (int i = 0; i < 64; i++)
            inl[i*16 +: 16] = words[7 + i][15:0];
        if (words[WORDS - 1] != CLOSE || first_count < 4 || reference_period_fs <= 0
                || high_permille <= 0 || high_permille >= 1000) begin
            $display("model: error: bad settings in model_blocks.hex");
        end
    end
endmodule

// -----------------------------------------------------------------------------
// divider, retimer and interpolator
// -----------------------------------------------------------------------------
// The oscillator model raises passed when its phase since the divider's
// release reaches goal (cycles, modulo 64). Each such event is X0 of a division
// cycle. The modulus and code that the logic gives on that CK_DIV edge set
// the next X0 and the next interpolated edge, as the cells do when they read
// the modulus two periods after the divider edge and latch the code at X5.
module phase_divider (
    input  logic             passed,
    input  logic             run,
    input  logic [4:0]       modulus,
    input  logic [5:0]       code,
    input  integer           retimer_delay_fs,
    input  integer           interpolator_delay_fs,
    input  integer           first_count,
    input  integer           reference_period_fs,
    input  logic [64*16-1:0] inl,
    output logic             ck_div,
    output logic [5:0]       goal,
    output logic             target_strobe,
    output logic [17:0]      target,
    output logic [4:0]       target_window,
    output longint           target_time
);
    longint count;
    longint last_event;
    real    period;
    logic   advance;

    initial begin
        ck_div = 1'b0;
        advance = 1'b0;
        goal = '0;
        target = '0;
        target_window = 5'd16;
        target_strobe = 1'b0;
        target_time = 0;
        count = 0;
        last_event = -1;
        period = 250000.0;
    end

    // interpolated edge in 1/64 of a step of T/64, modulo 64 cycles
    function automatic logic [17:0] edge_target(input longint start, input logic [5:0] select);
        longint steps;
        steps = 64 * (64 * (start + 1) + select) + longint'($signed(inl[select*16 +: 16]));
        return steps[17:0];
    endfunction

    // release: the first X0 comes first_count + 1 periods after count start
    always @(posedge run) begin
        if (modulus < 5'd8)
            $display("model: error: modulus %0d below the divider's range", modulus);
        count = first_count;
        last_event = -1;
        period = real'(reference_period_fs) / real'(modulus);
        goal = 6'(count + 1);
        target = edge_target(count, code);
        target_window = modulus;
        target_time = $time + longint'((real'(count + 1) + real'(code) / 64.0) * period)
                    + retimer_delay_fs + interpolator_delay_fs;
        target_strobe = ~target_strobe;
        $display("model release %0d %0d", $time, target);
    end

    // X0 event: CK_DIV two periods wide
    // CK_DIV rises on the event itself, not a retimer delay later, because
    // d_cosim drops outputs that follow a delayed event inside the library.
    // Nothing reacts to its falling edge, so that one may be delayed.
    always @(posedge passed or negedge run) begin
        if (!run) begin
            ck_div = 1'b0;
            goal = 6'(first_count + 1);
        end else begin
            if (last_event >= 0)
                period = real'($time - last_event) / real'(target_window);
            last_event = $time;
            ck_div = 1'b1;
            fork
                #(integer'(2.0 * period)) ck_div = 1'b0;
            join_none
        end
    end

    // next cycle, once the logic's flops have taken this CK_DIV edge
    always @(posedge ck_div)
        advance <= ~advance;

    always @(advance) begin
        if (run) begin
            if (modulus < 5'd8)
                $display("model: error: modulus %0d below the divider's range", modulus);
            count = count + longint'(modulus);
            goal = 6'(count + 1);
            target = edge_target(count, code);
            target_window = modulus;
            target_time = last_event + longint'((real'(modulus) + real'(code) / 64.0) * period)
                        + retimer_delay_fs + interpolator_delay_fs;
            target_strobe = ~target_strobe;
        end
    end
endmodule

// -----------------------------------------------------------------------------
// quantizer: decision at each REF edge, retimed on its falling edge
// -----------------------------------------------------------------------------
// The oscillator model holds its phase at the REF edge, less the fixed delays
// of the retimer, interpolator and quantizer, and gives it here as held. The
// decision is the level of the divider's pulse train at that instant, high
// for high_permille of each division cycle after its interpolated edge. The
// deck's reference crosses half its swing half a cycle after the REF edge,
// so d changes where the quantizer retimes it, on the falling REF edge, and
// ck_ref falls just before the next REF edge. There each REF edge is paired
// with the known divider edge whose estimated time is nearest to it.
module phase_sampler (
    input  logic        ck_ref,
    input  logic [17:0] held,
    input  logic        run,
    input  logic        target_strobe,
    input  logic [17:0] target,
    input  logic [4:0]  target_window,
    input  longint      target_time,
    input  integer      high_permille,
    output logic        d
);
    localparam int DEPTH = 8;

    logic [17:0] targets [DEPTH];
    logic [4:0]  windows [DEPTH];
    longint      times   [DEPTH];
    logic        valid   [DEPTH];
    integer      head;
    logic [17:0] paired;
    logic [4:0]  window;
    longint      gap, best_gap, lead, span, folded;
    integer      best;

    initial begin
        paired = '0;
        window = 5'd16;
        d = 1'b0;
        head = 0;
        for (int i = 0; i < DEPTH; i++)
            valid[i] = 1'b0;
    end

    always @(target_strobe) begin
        targets[head] = target;
        windows[head] = target_window;
        times[head] = target_time;
        valid[head] = 1'b1;
        head = (head + 1) % DEPTH;
    end

    always @(negedge run) begin
        for (int i = 0; i < DEPTH; i++)
            valid[i] = 1'b0;
    end

    // lead of the held phase over the paired edge, in 1/64 of a step
    always @(posedge ck_ref) begin
        lead = longint'($signed(held - paired));
        span = 4096 * longint'(window);
        folded = lead % span;
        if (folded < 0)
            folded = folded + span;
        d = run & (folded * 1000 < span * longint'(high_permille));
        $display("model ref %0d %0d %0d %0d %0d", $time, d, lead, window, run);
    end

    always @(negedge ck_ref) begin
        best = -1;
        best_gap = 0;
        for (int i = 0; i < DEPTH; i++) begin
            if (valid[i]) begin
                gap = times[i] - $time;
                if (gap < 0)
                    gap = -gap;
                if (best < 0 || gap < best_gap) begin
                    best = i;
                    best_gap = gap;
                end
            end
        end
        if (best >= 0) begin
            paired = targets[best];
            window = windows[best];
        end
    end
endmodule
