// ------------------------------------------------------------
// loop_model.sv: oscillator, divider, interpolator, quantizer in fs
// ------------------------------------------------------------
`timescale 1fs/1fs
module loop_model #(
    parameter int     N_INT     = 16,
    parameter int     N_FRAC    = 0,
    parameter longint PERIOD_FS = 250000,
    parameter int     FLIP_AT   = -1,
    parameter int     EDGES     = 4096
) (
    input logic [1:0] gear
);

    localparam longint REF_FS        = 4000000;
    localparam longint CK_DELAY_FS   = 60000;
    localparam longint INTERP_FS     = 0;
    localparam longint X0_START_FS   = 1000;

    logic       rst     = 1'b0;
    logic       ck_div  = 1'b0;
    logic       ref_clk = 1'b0;
    logic       level   = 1'b0;
    logic       sample  = 1'b0;
    logic       d       = 1'b0;
    logic [4:0] modulus;
    logic [5:0] code;

    // reset leaves the accumulator at modulus 16 and code 0, the run's start
    fdc dut (
        .clk (ck_div), .rst (rst), .d (d), .step (6'd1 << gear), .open (1'b0), .load (1'b0),
        .hold (1'b0), .n_int (5'(N_INT)), .n_frac (20'(N_FRAC)), .phase_preset (6'd0),
        .modulus (modulus), .code (code), .range_error ());

    // ------------------------------------------------------------
    // records
    // ------------------------------------------------------------
    longint edge_fs  [EDGES];
    bit     decision [EDGES];
    bit     taken    [EDGES];
    int     edges = 0;
    int     refs  = 1;

    // ------------------------------------------------------------
    // reference: rising edge k at k * 4 ns
    // ------------------------------------------------------------
    initial begin
        #(REF_FS);
        forever begin
            ref_clk = 1'b1;
            #(REF_FS / 2) ref_clk = 1'b0;
            #(REF_FS / 2);
        end
    end

    // quantizer samples the interpolator level, retimes on the falling edge
    always @(posedge ref_clk) begin
        sample = level ^ (refs == FLIP_AT);
        if (refs < EDGES)
            decision[refs] = sample;
        refs++;
    end

    always @(negedge ref_clk)
        d <= sample;

    // ------------------------------------------------------------
    // divider, retimer and interpolator
    // ------------------------------------------------------------
    // Edge n leaves the interpolator at X0_n + C_(n-1) T/64, with the code
    // latched at X5 of the cycle before; the modulus taken at CK_DIV edge n
    // sets X0_(n+1).
    longint x0;
    longint edge_time;
    int     latched_code;

    initial begin
        #10 rst = 1'b1;
        #100 rst = 1'b0;
        x0 = X0_START_FS;
        latched_code = 0;
        forever begin
            #(x0 - $time);
            edge_time = x0 + INTERP_FS + (longint'(latched_code) * PERIOD_FS + 32) / 64;
            level <= #(edge_time - $time) 1'b1;
            level <= #(edge_time + 2 * PERIOD_FS - $time) 1'b0;
            if (edges < EDGES) begin
                edge_fs[edges] = edge_time;
                taken[edges]   = d;
            end
            edges++;
            #(CK_DELAY_FS) ck_div = 1'b1;
            #(1000);
            latched_code = code;
            x0 = x0 + longint'(modulus) * PERIOD_FS;
            #(2 * PERIOD_FS - CK_DELAY_FS - 1000) ck_div = 1'b0;
        end
    end

    // ------------------------------------------------------------
    // summary over decisions first..last-1
    // ------------------------------------------------------------
    // phase is edge n against REF n in steps of T/64; an edge more than 0.45
    // of a reference period away counts as mismatched
    task automatic measure(input int first, input int last, output real mean_d,
                           output real phase_low, output real phase_high,
                           output int max_run, output int mismatched);
        real step_fs, phase;
        int  ones, run;
        step_fs = real'(PERIOD_FS) / 64.0;
        ones = 0; run = 0; max_run = 0; mismatched = 0;
        phase_low = 1.0e9; phase_high = -1.0e9;
        for (int n = 1; n < last; n++) begin
            phase = real'(edge_fs[n] - longint'(n) * REF_FS) / step_fs;
            if (phase > 0.45 * REF_FS / step_fs || phase < -0.45 * REF_FS / step_fs)
                mismatched++;
            if (n >= first) begin
                if (phase < phase_low)  phase_low  = phase;
                if (phase > phase_high) phase_high = phase;
                ones += decision[n];
                run = (decision[n] == decision[n - 1]) ? run + 1 : 1;
                if (run > max_run) max_run = run;
            end
        end
        mean_d = real'(ones) / (last - first);
    endtask

endmodule
