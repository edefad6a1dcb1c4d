// ------------------------------------------------------------
// tb_track.sv: TRACK, read-back, handover and top-level latency
// ------------------------------------------------------------
`timescale 1ps/1ps
module tb_track;
    `include "check.svh"

    localparam int FLIP = 50;

    logic ck_ref = 1'b0;
    logic rst = 1'b0;

    always #2000 ck_ref = !ck_ref;

    track_unit                  first   (.ck_ref (ck_ref), .rst (rst));
    track_unit                  second  (.ck_ref (ck_ref), .rst (rst));
    track_unit #(.FLIP_AT(FLIP)) flipped (.ck_ref (ck_ref), .rst (rst));
    track_unit                  held    (.ck_ref (ck_ref), .rst (rst));

    // ------------------------------------------------------------
    // state written before TRACK
    // ------------------------------------------------------------
    task automatic load_state(input int unit, input logic [3:0] band, input logic [15:0] fine,
                              input logic [1:0] gear, input logic [11:0] norm,
                              input logic [5:0] phase, input logic [15:0] error,
                              input logic [4:0] n_int, input logic [19:0] n_frac,
                              input logic [4:0] override);
        write(unit, 5'h06, 16'(band));
        write(unit, 5'h07, fine);
        write(unit, 5'h08, 16'(gear));
        write(unit, 5'h09, 16'(norm));
        write(unit, 5'h0A, 16'(phase));
        write(unit, 5'h0B, error);
        write(unit, 5'h01, 16'(n_int));
        write(unit, 5'h02, n_frac[15:0]);
        write(unit, 5'h03, 16'(n_frac[19:16]));
        write(unit, 5'h05, 16'(override));
        write(unit, 5'h00, 16'h0010);
    endtask

    task automatic write(input int unit, input logic [4:0] address, input logic [15:0] data);
        case (unit)
            0:       first.write(address, data);
            1:       second.write(address, data);
            2:       flipped.write(address, data);
            default: held.write(address, data);
        endcase
    endtask

    logic [15:0] value;
    logic [15:0] status;
    int          differences;
    int          first_difference;
    int          dac_latency;
    int          load_cycles;
    logic [5:0]  codes [16];
    bit          phase_seen;

    initial begin
        #500 rst = 1'b1;
        #20000 rst = 1'b0;
        repeat (3) @(posedge ck_ref);

        // ------------------------------------------------------------
        // the second unit runs from other values before the same TRACK
        // ------------------------------------------------------------
        fork
            begin
                load_state(1, 4'd9, 16'h7000, 2'd3, 12'd200, 6'd40, 16'h0020, 5'd17, 20'h80000, 5'd0);
                repeat (150) @(posedge ck_ref);
                load_state(1, 4'd5, 16'h4321, 2'd1, 12'd300, 6'd17, 16'hfff0, 5'd15, 20'h40000, 5'd0);
            end
            begin
                load_state(0, 4'd5, 16'h4321, 2'd1, 12'd300, 6'd17, 16'hfff0, 5'd15, 20'h40000, 5'd0);
                load_cycles = 0;
                while (first.dut.status[4:1] != 4'd6) begin
                    @(posedge ck_ref);
                    load_cycles++;
                end
                check("track_reaches_state_6", load_cycles < 40, $sformatf("%0d REF cycles", load_cycles));
                $display("  TRACK to state 6 in %0d REF cycles after the write", load_cycles);
                check("track_outputs", first.band == 4'd5 && first.bias_en && first.ring_en && !first.div_rst,
                      $sformatf("band %0d bias %b ring %b div_rst %b", first.band, first.bias_en,
                                first.ring_en, first.div_rst));
            end
            begin
                load_state(2, 4'd5, 16'h4321, 2'd1, 12'd300, 6'd17, 16'hfff0, 5'd15, 20'h40000, 5'd0);
            end
            begin
                load_state(3, 4'd11, 16'h2345, 2'd2, 12'd777, 6'd33, 16'h8003, 5'd19, 20'h33333, 5'b10100);
            end
        join
        repeat (300) @(posedge ck_ref);

        // ------------------------------------------------------------
        // handover: same values, same sequence, whatever ran before
        // ------------------------------------------------------------
        differences = 0;
        for (int k = 0; k < 200; k++)
            if (first.words[k] !== second.words[k])
                differences++;
        check("handover_same_sequence", differences == 0 && first.edges >= 200 && second.edges >= 200,
              $sformatf("%0d of 200 words differ, %0d and %0d edges", differences, first.edges, second.edges));

        // the first words after release are the loaded integer and code
        check("release_presets", first.words[0][31:27] == 5'd15 && first.words[0][26:21] == 6'd17,
              $sformatf("modulus %0d code %0d", first.words[0][31:27], first.words[0][26:21]));

        // ------------------------------------------------------------
        // a flipped decision moves the words of its own CK_DIV edge
        // ------------------------------------------------------------
        first_difference = -1;
        for (int k = 0; k < 200; k++)
            if (first.words[k] !== flipped.words[k] && first_difference < 0)
                first_difference = k;
        check("r2_no_register_before_the_accumulator", first_difference == FLIP,
              $sformatf("first difference at edge %0d, decision flipped at edge %0d", first_difference, FLIP));

        // ------------------------------------------------------------
        // loop delay: CK_DIV edges from D at the input to the fine code
        // ------------------------------------------------------------
        // The edge that takes D counts as the first. The loop equations assume
        // exactly this count (DELAY_CYCLES), and 3 is the most they tolerate.
        first_difference = -1;
        for (int k = 0; k < 200; k++)
            if (first.words[k][20:0] !== flipped.words[k][20:0] && first_difference < 0)
                first_difference = k;
        dac_latency = first_difference < 0 ? -1 : first_difference - FLIP + 1;
        $display("dac_latency_cycles = %0d", dac_latency);
        check("dac_latency_two_cycles_three_at_most", dac_latency >= 2 && dac_latency <= 3,
              $sformatf("fine code first differs %0d edges after D, decision flipped at edge %0d", dac_latency, FLIP));

        // ------------------------------------------------------------
        // read-back with the filter held and the gear overridden
        // ------------------------------------------------------------
        held.read(5'h11, value);
        check("read_band", value == 16'd11, $sformatf("%h", value));
        held.read(5'h19, value);
        check("read_fine_full", value == 16'h2345, $sformatf("%h", value));
        // fine in use saturates high: 141 LSB plus 148*777*32765/2^16 from the held error
        held.read(5'h12, value);
        check("read_fine", value == 16'd1023, $sformatf("%h", value));
        held.read(5'h16, value);
        check("read_gear", value == 16'd2, $sformatf("%h", value));
        held.read(5'h14, value);
        check("read_norm", value == 16'd777, $sformatf("%h", value));
        held.read(5'h18, value);
        check("read_error", value == 16'h8003, $sformatf("%h", value));
        for (int k = 0; k < 16; k++) begin
            @(posedge held.ck_div);
            #300 codes[k] = held.code;
        end
        held.read(5'h17, value);
        phase_seen = 1'b0;
        for (int k = 0; k < 16; k++)
            phase_seen |= (16'(codes[k]) == value);
        check("read_phase_is_a_recent_code", phase_seen, $sformatf("%h", value));
        held.read(5'h10, status);
        check("read_status_track", status[4:1] == 4'd6 && status[7:5] == 3'd0,
              $sformatf("%h", status));

        finish_checks("tb_track");
    end
endmodule
