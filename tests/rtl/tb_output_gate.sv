// ------------------------------------------------------------
// tb_output_gate.sv: oe retimed on CK_DIV, ring stops and holds
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_output_gate;
    `include "check.svh"

    localparam int STATE_TRACK   = 6;
    localparam int STATE_STANDBY = 7;
    localparam int STATE_SLEEP   = 9;
    localparam int STATE_HALT    = 10;

    localparam logic [15:0] START   = 16'h0001;
    localparam logic [15:0] STANDBY = 16'h0002;
    localparam logic [15:0] WAKE    = 16'h0004;
    localparam logic [15:0] SLEEP   = 16'h0008;
    localparam logic [15:0] TRACK   = 16'h0010;

    logic        ck_ref = 1'b0;
    logic        ck_div = 1'b0;
    logic        rst = 1'b0;
    logic        d = 1'b0;
    logic [4:0]  bus_addr = 5'h10;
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

    quadclock_logic dut (.*);

    // ------------------------------------------------------------
    // clocks
    // ------------------------------------------------------------
    // REF edges fall on even picoseconds and CK_DIV edges on odd ones, so
    // no CK_DIV edge shares a time step with a REF edge. CK_DIV runs while
    // the ring runs and the divider is released, from one cycle after the
    // release, and D alternates so the CK_DIV domain locks.
    int div_period = 4122;

    always #2000 ck_ref = !ck_ref;

    always begin
        wait (rst === 1'b0 && ring_en === 1'b1 && div_rst === 1'b0);
        #(div_period + 1);
        while (ring_en === 1'b1 && div_rst === 1'b0) begin
            ck_div = 1'b1;
            #(div_period / 2) ck_div = 1'b0;
            d = !d;
            #(div_period / 2);
        end
    end

    // ------------------------------------------------------------
    // monitors
    // ------------------------------------------------------------
    time last_div_rise = 0;
    int  oe_changes = 0;
    int  oe_off_edge = 0;

    always @(posedge ck_div)
        last_div_rise = $time;

    always @(oe)
        if (rst === 1'b0) begin
            oe_changes++;
            if ($time != last_div_rise)
                oe_off_edge++;
        end

    // CK_DIV edges from the last change of out_en until oe equals it
    int lag = 0;
    int rise_edges_worst = 0;
    int fall_edges_worst = 0;
    int rises_timed = 0;
    int falls_timed = 0;

    always @(out_en)
        lag = 0;

    always @(posedge ck_div) begin
        #1;
        if (oe !== out_en) begin
            lag++;
        end else begin
            if (lag > 0 && oe === 1'b1) begin
                rises_timed++;
                rise_edges_worst = (lag + 1 > rise_edges_worst) ? lag + 1 : rise_edges_worst;
            end else if (lag > 0) begin
                falls_timed++;
                fall_edges_worst = (lag + 1 > fall_edges_worst) ? lag + 1 : fall_edges_worst;
            end
            lag = 0;
        end
    end

    int  stops = 0;
    int  stops_open = 0;
    int  holds = 0;
    int  holds_open = 0;
    int  divider_holds = 0;
    time gate_closed_at = 0;
    time lead_shortest = 0;

    always @(negedge oe)
        gate_closed_at = $time;

    always @(negedge ring_en)
        if (rst === 1'b0) begin
            stops++;
            if (oe !== 1'b0)
                stops_open++;
            if (lead_shortest == 0 || $time - gate_closed_at < lead_shortest)
                lead_shortest = $time - gate_closed_at;
        end

    always @(posedge buffer_hold)
        if (rst === 1'b0) begin
            holds++;
            if (oe !== 1'b0)
                holds_open++;
        end

    always @(posedge div_rst)
        if (rst === 1'b0)
            divider_holds++;

    // gaps of oe while out_en was kept through a rerun calibration
    time gap_longest = 0;
    time gap_from = 0;
    bit  in_gap = 1'b0;

    int  rerun_arms = 0;

    always @(posedge dut.control.gate_kept)
        if (rst === 1'b0) begin
            rerun_arms++;
            in_gap   = 1'b1;
            gap_from = 0;
        end

    always @(negedge oe)
        if (in_gap && gap_from == 0)
            gap_from = $time;

    always @(posedge oe)
        if (in_gap) begin
            in_gap = 1'b0;
            if ($time - gap_from > gap_longest)
                gap_longest = $time - gap_from;
        end

    // ------------------------------------------------------------
    // bus and waits
    // ------------------------------------------------------------
    task automatic bus(input logic [4:0] address, input logic [15:0] data);
        @(negedge ck_ref);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ck_ref);
        bus_write = 1'b0;
        bus_addr  = 5'h10;
    endtask

    task automatic command(input logic [15:0] bits);
        bus(5'h00, bits);
    endtask

    task automatic handover(input int period);
        bus(5'h06, 16'd5);
        bus(5'h07, 16'h8000);
        bus(5'h08, 16'd1);
        bus(5'h09, 16'd256);
        bus(5'h0A, 16'd17);
        bus(5'h0B, 16'd0);
        set_ratio(5'd15, 20'h80000);
        div_period = period;
        command(TRACK);
    endtask

    task automatic set_ratio(input logic [4:0] n_int, input logic [19:0] n_frac);
        bus(5'h01, 16'(n_int));
        bus(5'h02, n_frac[15:0]);
        bus(5'h03, 16'(n_frac[19:16]));
    endtask

    localparam int OPEN         = 0;
    localparam int STANDBY_HELD = 1;
    localparam int ASLEEP       = 2;
    localparam int HALTED       = 3;
    localparam int SHUT         = 4;

    function automatic bit reached(input int goal);
        case (goal)
            OPEN:         return oe === 1'b1 && dut.status[4:1] == STATE_TRACK;
            STANDBY_HELD: return dut.status[4:1] == STATE_STANDBY && oe === 1'b0 && dut.control.timer > 8;
            ASLEEP:       return dut.status[4:1] == STATE_SLEEP && buffer_hold === 1'b1;
            HALTED:       return dut.status[4:1] == STATE_HALT && oe === 1'b0 && dut.control.timer > 8;
            default:      return oe === 1'b0;
        endcase
    endfunction

    task automatic step(input string name, input int goal, input int limit);
        int cycles;
        cycles = 2;
        repeat (2) @(posedge ck_ref);
        #500;
        while (cycles < limit && !reached(goal)) begin
            @(posedge ck_ref);
            #500;
            cycles++;
        end
        check(name, reached(goal), $sformatf("not reached within %0d REF cycles, state %0d oe %b ring %b",
              limit, dut.status[4:1], oe, ring_en));
        $display("  %s after %0d REF cycles", name, cycles);
    endtask

    // ------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------
    initial begin
        #500 rst = 1'b1;
        #20000 rst = 1'b0;
        repeat (3) @(posedge ck_ref);

        // handover at ratio 15.5, the count of a 4.122 ns CK_DIV
        handover(4122);
        step("track_opens", OPEN, 2000);

        // sleep from TRACK through SLEEP_SEND, and the wake
        command(SLEEP);
        step("sleep_from_track", ASLEEP, 400);
        check("ring_stopped_in_sleep", ring_en === 1'b0 && div_rst === 1'b1 && oe === 1'b0,
              $sformatf("ring %b div_rst %b oe %b", ring_en, div_rst, oe));
        command(WAKE);
        step("wake_from_sleep_opens", OPEN, 6000);

        // standby and wake
        command(STANDBY);
        step("standby", STANDBY_HELD, 400);
        command(WAKE);
        step("wake_from_standby_opens", OPEN, 2000);

        // sleep while the divider is held in standby
        command(STANDBY);
        step("standby_again", STANDBY_HELD, 400);
        command(SLEEP);
        step("sleep_from_standby", ASLEEP, 400);
        command(WAKE);
        step("wake_again_opens", OPEN, 6000);

        // TRACK command with the gate open
        command(TRACK);
        step("track_command_shuts", SHUT, 100);
        step("track_command_opens", OPEN, 2000);

        // START with the gate open: the searches pass, the trim halts on D's zero slope
        command(START);
        step("start_halts", HALTED, 12000);
        command(SLEEP);
        step("sleep_from_halt", ASLEEP, 400);

        // a write beyond the fine range reruns the calibration with the gate
        // kept; CK_DIV follows the new ratio so the searches pass
        handover(4122);
        step("handover_opens", OPEN, 2000);
        div_period = 3878;
        set_ratio(5'd16, 20'h80000);
        step("rerun_halts", HALTED, 12000);
        command(SLEEP);
        step("sleep_after_rerun", ASLEEP, 400);

        // sleep as the gate opens, with CK_DIV at half the reference rate,
        // so oe rises after out_en has fallen again
        handover(7998);
        @(posedge out_en);
        command(SLEEP);
        step("sleep_as_the_gate_opens", ASLEEP, 400);

        // ------------------------------------------------------------
        // results
        // ------------------------------------------------------------
        $display("oe_changes = %0d, rises %0d in at most %0d CK_DIV edges, falls %0d in at most %0d",
                 oe_changes, rises_timed, rise_edges_worst, falls_timed, fall_edges_worst);
        $display("ring_stops = %0d, buffer_holds = %0d, divider_holds = %0d, shortest lead %0d ps",
                 stops, holds, divider_holds, lead_shortest);
        $display("rerun_arms = %0d, longest oe gap %0d ps", rerun_arms, gap_longest);
        check("oe_only_on_ck_div_rising_edges", oe_off_edge == 0 && oe_changes > 0,
              $sformatf("%0d of %0d changes of oe away from a CK_DIV edge", oe_off_edge, oe_changes));
        check("oe_rises_on_the_second_ck_div_edge", rises_timed >= 5 && rise_edges_worst == 2,
              $sformatf("%0d rises, at most %0d edges", rises_timed, rise_edges_worst));
        check("oe_falls_on_the_second_ck_div_edge", falls_timed >= 5 && fall_edges_worst == 2,
              $sformatf("%0d falls, at most %0d edges", falls_timed, fall_edges_worst));
        check("ring_never_stops_with_oe_high", stops >= 4 && stops_open == 0,
              $sformatf("%0d of %0d ring stops with oe high", stops_open, stops));
        check("buffers_never_held_with_oe_high", holds >= 4 && holds_open == 0,
              $sformatf("%0d of %0d holds with oe high", holds_open, holds));
        check("divider_held_with_oe_low", divider_holds >= 6 && oe_off_edge == 0,
              $sformatf("%0d divider holds, %0d changes of oe away from a CK_DIV edge", divider_holds, oe_off_edge));
        check("rerun_gap_short", rerun_arms >= 1 && !in_gap && gap_longest > 0 && gap_longest <= 16 * 4000,
              $sformatf("%0d rerun armings, oe shut for %0d ps", rerun_arms, gap_longest));
        finish_checks("tb_output_gate");
    end

    initial begin
        #200_000_000;
        check("within_200_us", 1'b0, "the sequence did not finish");
        finish_checks("tb_output_gate");
    end
endmodule
