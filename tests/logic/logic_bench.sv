// ------------------------------------------------------------
// logic_bench.sv: self-checking loop bench around the core model
// ------------------------------------------------------------
`timescale 1fs/1fs
module logic_bench;

    localparam real REF_FS    = 4000000.0;
    localparam real COUNT_HZ  = 31.25e6;
    localparam real MHZ       = 1.0e6;
    localparam real US        = 1.0e9;

    // longest oe gap of a rerun calibration's arming, in REF cycles
    localparam real GATE_GAP_CYCLES = 16.0;

    localparam logic [4:0] CMD       = 5'h00;
    localparam logic [4:0] N_INT     = 5'h01;
    localparam logic [4:0] N_FRAC_LO = 5'h02;
    localparam logic [4:0] N_FRAC_HI = 5'h03;
    localparam logic [4:0] SEARCH    = 5'h04;
    localparam logic [4:0] OVERRIDE  = 5'h05;
    localparam logic [4:0] BAND_SET  = 5'h06;
    localparam logic [4:0] FINE_SET  = 5'h07;
    localparam logic [4:0] GEAR_SET  = 5'h08;
    localparam logic [4:0] NORM_SET  = 5'h09;
    localparam logic [4:0] PHASE_SET = 5'h0A;
    localparam logic [4:0] ERROR_SET = 5'h0B;
    localparam logic [4:0] WINDOW    = 5'h0C;
    localparam logic [4:0] STATUS    = 5'h10;
    localparam logic [4:0] BAND      = 5'h11;
    localparam logic [4:0] FINE      = 5'h12;
    localparam logic [4:0] KDCO      = 5'h13;
    localparam logic [4:0] NORM      = 5'h14;
    localparam logic [4:0] COUNT     = 5'h15;
    localparam logic [4:0] GEAR      = 5'h16;
    localparam logic [4:0] PHASE     = 5'h17;
    localparam logic [4:0] ERROR     = 5'h18;
    localparam logic [4:0] FINE_FULL = 5'h19;

    localparam logic [15:0] START   = 16'h0001;
    localparam logic [15:0] STANDBY = 16'h0002;
    localparam logic [15:0] WAKE    = 16'h0004;
    localparam logic [15:0] SLEEP   = 16'h0008;
    localparam logic [15:0] TRACK   = 16'h0010;

    localparam int STATE_ACQUIRE = 4;
    localparam int STATE_TRACK   = 6;
    localparam int STATE_STANDBY = 7;
    localparam int STATE_SLEEP   = 9;
    localparam int STATE_HALT    = 10;

    // ------------------------------------------------------------
    // clocks, logic and core
    // ------------------------------------------------------------
    logic        ck_ref = 1'b0;
    bit          ref_running = 1'b1;
    logic        rst = 1'b0;
    logic        ck_div;
    logic        d;
    logic [4:0]  bus_addr = STATUS;
    logic [15:0] bus_wdata = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_rdata;
    logic [4:0]  modulus;
    logic [5:0]  code;
    logic [14:0] therm;
    logic [5:0]  binary;
    logic [3:0]  band;
    logic        bias_en;
    logic        ring_en;
    logic        div_rst;
    logic        out_en;
    logic        oe;
    logic        buffer_hold;
    logic        lock;

    initial begin
        forever begin
            #(REF_FS / 2.0);
            ck_ref = ref_running ? !ck_ref : 1'b0;
        end
    end

    quadclock_logic dut (.*);

    core_model core (
        .ck_ref (ck_ref), .band (band), .therm (therm), .binary (binary), .modulus (modulus),
        .code (code), .bias_en (bias_en), .ring_en (ring_en), .div_rst (div_rst),
        .ck_div (ck_div), .d (d));

    // ------------------------------------------------------------
    // checks, counted by case
    // ------------------------------------------------------------
    string current;
    int    case_passed;
    int    case_failed;
    int    failures = 0;
    int    cases = 0;
    string only = "";

    task automatic begin_case(input string name);
        current     = name;
        case_passed = 0;
        case_failed = 0;
        cases++;
        $display("case %s", name);
    endtask

    task automatic end_case();
        $display("case %s: %0d passed, %0d failed", current, case_passed, case_failed);
        failures += case_failed;
    endtask

    task automatic check(input string name, input bit ok, input string detail = "");
        if (ok) begin
            case_passed++;
            $display("PASS %s.%s %s", current, name, detail);
        end else begin
            case_failed++;
            $display("FAIL %s.%s %s", current, name, detail);
        end
    endtask

    function automatic bit selected(input string name);
        return only == "" || only == name;
    endfunction

    // ------------------------------------------------------------
    // bus, like a host on CK_REF
    // ------------------------------------------------------------
    task automatic write(input logic [4:0] address, input logic [15:0] data);
        @(negedge ck_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ck_ref);
        bus_write = 1'b0;
        bus_addr  = STATUS;
    endtask

    task automatic read(input logic [4:0] address, output logic [15:0] data);
        @(negedge ck_ref);
        bus_addr = address;
        @(negedge ck_ref);
        data     = bus_rdata;
        bus_addr = STATUS;
    endtask

    function automatic int ratio_word(input real ratio);
        return int'(ratio * 1048576.0 + 0.5);
    endfunction

    function automatic real ratio_of(input int word);
        return real'(word) / 1048576.0;
    endfunction

    task automatic set_ratio(input int word);
        write(N_INT, 16'(word >> 20));
        write(N_FRAC_LO, word[15:0]);
        write(N_FRAC_HI, 16'(word[19:16]));
    endtask

    function automatic int state_of(input logic [15:0] status);
        return int'(status[4:1]);
    endfunction

    // polls STATUS deadline the state is reached or the time runs out
    task automatic wait_state(input int state, input real limit_ns, output bit reached,
                              output logic [15:0] status);
        real deadline;
        deadline   = $realtime + limit_ns * 1.0e6;
        reached = 1'b0;
        while ($realtime < deadline) begin
            read(STATUS, status);
            if (state_of(status) == state) begin
                reached = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_lock(input real limit_ns, output bit locked, output real at_fs);
        real deadline;
        deadline  = $realtime + limit_ns * 1.0e6;
        locked = 1'b0;
        at_fs  = 0.0;
        while ($realtime < deadline) begin
            #(REF_FS);
            if (lock) begin
                locked = 1'b1;
                at_fs  = $realtime;
                break;
            end
        end
    endtask

    // ------------------------------------------------------------
    // lock monitor
    // ------------------------------------------------------------
    int drops = 0;

    always @(negedge lock)
        drops++;

    // ------------------------------------------------------------
    // output gate monitor
    // ------------------------------------------------------------
    int  opens = 0;
    int  closes = 0;
    real lock_first_at = 0.0;
    real lock_rose_at = 0.0;
    real ring_rose_at = 0.0;
    real opened_at = 0.0;
    real closed_at = 0.0;
    real stopped_at = 0.0;
    real held_at = 0.0;
    real released_at = 0.0;
    int  opened_state = -1;

    always @(posedge lock) begin
        if (lock_first_at == 0.0)
            lock_first_at = $realtime;
        lock_rose_at = $realtime;
    end

    always @(posedge ring_en)
        ring_rose_at = $realtime;

    always @(negedge ring_en)
        stopped_at = $realtime;

    always @(posedge buffer_hold)
        held_at = $realtime;

    always @(negedge buffer_hold)
        released_at = $realtime;

    always @(posedge out_en) begin
        opens++;
        opened_at    = $realtime;
        opened_state = int'(dut.status[4:1]);
    end

    always @(negedge out_en) begin
        closes++;
        closed_at = $realtime;
    end

    // the gate itself: oe, retimed on CK_DIV
    int  gate_opens = 0;
    real gate_opened_at = 0.0;
    real gate_closed_at = 0.0;
    real gate_gap_longest = 0.0;
    int  stops_with_gate_open = 0;
    int  holds_with_gate_open = 0;

    always @(posedge oe) begin
        if (gate_opens > 0 && $realtime - gate_closed_at > gate_gap_longest)
            gate_gap_longest = $realtime - gate_closed_at;
        gate_opens++;
        gate_opened_at = $realtime;
    end

    always @(negedge oe)
        gate_closed_at = $realtime;

    // chip reset clears both at once
    always @(negedge ring_en)
        if (oe && !rst)
            stops_with_gate_open++;

    always @(posedge buffer_hold)
        if (oe && !rst)
            holds_with_gate_open++;

    task automatic clear_gate_monitor();
        opens         = 0;
        closes        = 0;
        lock_first_at = 0.0;
        lock_rose_at  = 0.0;
        opened_at     = 0.0;
        closed_at     = 0.0;
        stopped_at    = 0.0;
        opened_state  = -1;
        gate_opens           = 0;
        gate_opened_at       = 0.0;
        gate_closed_at       = 0.0;
        gate_gap_longest     = 0.0;
        stops_with_gate_open = 0;
        holds_with_gate_open = 0;
    endtask

    // average ring frequency over a window
    task automatic measure(input real window_ns, output real hz);
        real first_phase, first_time;
        first_phase = core.phase_now();
        first_time  = $realtime;
        #(window_ns * 1.0e6);
        hz = (core.phase_now() - first_phase) / (($realtime - first_time) * 1.0e-15);
    endtask

    // ------------------------------------------------------------
    // tuning tables, from the osc bench's figures
    // ------------------------------------------------------------
    string tables = "tests/cases";

    task automatic load_table(input string corner);
        int     file, found, band_code, rows;
        longint low, high;
        string  line, name;
        name = {tables, "/tuning_", corner, ".txt"};
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "logic_bench: no tuning table %s", name);
        rows = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if (line.len() == 0 || line[0] == "#" || line[0] == 8'd10)
                continue;
            found = $sscanf(line, "%d %d %d", band_code, low, high);
            if (found != 3 || band_code < 0 || band_code > 15 || low <= 0 || high <= low)
                $fatal(1, "logic_bench: bad line in %s: %s", name, line);
            core.low_hz[band_code]  = real'(low);
            core.high_hz[band_code] = real'(high);
            rows++;
        end
        $fclose(file);
        if (rows != 16)
            $fatal(1, "logic_bench: %s has %0d bands, not 16", name, rows);
    endtask

    function automatic real band_step(input int band_code);
        return core.low_hz[band_code + 1] - core.low_hz[band_code];
    endfunction

    // search point that puts a target centred between the ends of the fine range
    function automatic int search_code();
        real span, step;
        span = 0.0;
        step = 0.0;
        for (int b = 4; b < 12; b++) begin
            span += core.high_hz[b] - core.low_hz[b];
            step += band_step(b);
        end
        return int'(1023.0 * (span - step) / (2.0 * span) + 0.5);
    endfunction

    // ------------------------------------------------------------
    // starting a case
    // ------------------------------------------------------------
    task automatic restart(input string corner);
        ref_running = 1'b1;
        rst = 1'b1;
        core.kscale       = 1.0;
        core.drift_hz     = 0.0;
        core.bias_settled = 1'b0;
        load_table(corner);
        #(10.0 * REF_FS);
        @(negedge ck_ref) rst = 1'b0;
        repeat (4) @(negedge ck_ref);
        write(SEARCH, 16'(search_code()));
        drops = 0;
        clear_gate_monitor();
    endtask

    task automatic cold_start(input int word, output bit locked, output real took_us);
        real started, at_fs;
        set_ratio(word);
        write(CMD, START);
        started = $realtime;
        wait_lock(30.0e3, locked, at_fs);
        took_us = (at_fs - started) / US;
    endtask

    task automatic expect_frequency(input string name, input int word, input real tolerance_ppm);
        real hz, expected;
        measure(2000.0, hz);
        expected = ratio_of(word) * 250.0e6;
        check(name, hz > expected * (1.0 - tolerance_ppm * 1e-6) && hz < expected * (1.0 + tolerance_ppm * 1e-6),
              $sformatf("%.6f GHz against %.6f GHz", hz / 1e9, expected / 1e9));
    endtask

    logic [15:0] value;
    logic [15:0] status;
    bit          locked;
    bit          reached;
    real         took_us;

    // ------------------------------------------------------------
    // cases
    // ------------------------------------------------------------
    `include "cases.svh"

    initial begin
        void'($value$plusargs("tables=%s", tables));
        void'($value$plusargs("case=%s", only));
        run_cases();
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
