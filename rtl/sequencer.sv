// ------------------------------------------------------------
// sequencer.sv: start-up, calibration and modes on CK_REF
// ------------------------------------------------------------
module sequencer (
    input  logic               clk,
    input  logic               rst,

    input  logic [4:0]         command,
    input  logic               ratio_apply,
    input  logic [24:0]        ratio,
    input  logic               settings_written,
    input  logic [9:0]         search,
    input  logic [4:0]         override,
    input  logic [3:0]         band_set,
    input  logic [15:0]        fine_set,
    input  logic [1:0]         gear_set,
    input  logic [11:0]        norm_set,
    input  logic [5:0]         phase_set,
    input  logic [15:0]        error_set,

    output logic               send,
    output logic [1:0]         op,
    output logic               open,
    output logic               force_fine,
    output logic [15:0]        forced,
    output logic               hold,
    output logic               freeze,
    output logic [1:0]         gear,
    output logic [11:0]        norm,
    output logic signed [3:0]  offset,
    output logic [24:0]        ratio_sent,
    output logic [15:0]        value,
    output logic [15:0]        error,
    output logic [5:0]         phase,
    output logic               wake,
    output logic               keep,
    output logic               relock,
    input  logic               busy,

    input  logic               lock_synced,
    input  logic               d_synced,
    input  logic               oe_synced,
    input  logic [9:0]         fine,
    input  logic [15:0]        integral,
    input  logic               railed,
    input  logic               range_seen,
    input  logic               fresh,

    output logic               count_start,
    input  logic               count_done,
    input  logic [15:0]        count,
    input  logic               alive,

    output logic [3:0]         band,
    output logic               bias_en,
    output logic               ring_en,
    output logic               div_rst,
    output logic               out_en,
    output logic               buffer_hold,
    output logic               lock,
    output logic [8:0]         status,
    output logic [15:0]        kdco
);

    // ------------------------------------------------------------
    // timing, in REF cycles
    // ------------------------------------------------------------
    localparam int BIAS_CYCLES    = 250;
    localparam int SETTLE_CYCLES  = 10;
    localparam int RESET_CYCLES   = 2;
    localparam int GUARD_CYCLES   = 2;
    localparam int LINK_TIMEOUT   = 64;
    localparam int ACQUIRE_LIMIT  = 2048;
    localparam int TRIM_SETTLE    = 16;
    localparam int TRIM_WINDOW_0  = 512;
    localparam int TRIM_WINDOW_1  = 256;
    localparam int TRIM_GEAR_LAST = 2;
    localparam int WAKE_DELAY     = 16;
    localparam int WAKE_WINDOW    = 64;
    localparam int TRACK_SETTLE   = 16;
    localparam int BUFFER_CYCLES  = 16;
    localparam int OUTPUT_LEAD    = 8;
    localparam int GATE_RETURN    = 6;

    // ------------------------------------------------------------
    // limits
    // ------------------------------------------------------------
    // KDCO_MIN and KDCO_MAX (0.19 and 1.40 MHz/LSB) let both ends of the
    // 0.2 to 1.3 MHz/LSB range pass with the trim's own 3 % error. The
    // numerator 858993 is 102400 * 2^17 / 15625, which turns the slope
    // difference straight into NORM.
    localparam logic signed [47:0] KDCO_MIN       = 48'sd190;
    localparam logic signed [47:0] KDCO_MAX       = 48'sd1400;
    localparam logic signed [47:0] NORM_NUMERATOR = 48'sd858993;
    localparam logic signed [47:0] FINE_LOW       = 48'sd512;
    localparam logic signed [47:0] FINE_HIGH      = 48'sd64960;
    localparam int                 COUNT_MARGIN   = 2;
    localparam int                 WAKE_GEAR      = 2;
    localparam logic signed [3:0]  TRIM_STEP      = 4'sd4;

    // ------------------------------------------------------------
    // states and their STATUS codes
    // ------------------------------------------------------------
    typedef enum logic [4:0] {
        IDLE, BIAS, RING, BAND_SETTLE, BAND_COUNT, FINE_SEND, FINE_SETTLE, FINE_COUNT,
        FINE_CHECK, ARM_SEND, RESET, ACQUIRE, TRIM_SEND, TRIM_SETTLE_WAIT, TRIM_MEASURE,
        TRIM_COMPUTE, TRIM_APPLY, TRACK, UPDATE_SEND, RATIO_SEND, RATIO_CHECK, STANDBY,
        WAKE_WAIT, WAKE_MEASURE, WAKE_COMPUTE, WAKE_CLOSE, SLEEP_SEND, SLEEP, HALT_SEND, HALT
    } state_t;

    localparam logic [3:0] CODE_IDLE    = 4'd0;
    localparam logic [3:0] CODE_BIAS    = 4'd1;
    localparam logic [3:0] CODE_BAND    = 4'd2;
    localparam logic [3:0] CODE_FINE    = 4'd3;
    localparam logic [3:0] CODE_ACQUIRE = 4'd4;
    localparam logic [3:0] CODE_TRIM    = 4'd5;
    localparam logic [3:0] CODE_TRACK   = 4'd6;
    localparam logic [3:0] CODE_STANDBY = 4'd7;
    localparam logic [3:0] CODE_WAKE    = 4'd8;
    localparam logic [3:0] CODE_SLEEP   = 4'd9;
    localparam logic [3:0] CODE_HALT    = 4'd10;
    localparam logic [3:0] CODE_LOAD    = 4'd11;

    localparam logic [1:0] OP_UPDATE  = 2'd0;
    localparam logic [1:0] OP_ARM     = 2'd1;
    localparam logic [1:0] OP_RATIO   = 2'd2;
    localparam logic [1:0] OP_CORRECT = 2'd3;

    localparam logic [2:0] LOAD_VALUE  = 3'd0;
    localparam logic [2:0] MULTIPLY    = 3'd1;
    localparam logic [2:0] TIMES_FIVE  = 3'd2;
    localparam logic [2:0] SHIFT_RIGHT = 3'd3;
    localparam logic [2:0] DIVIDE      = 3'd5;

    localparam logic [4:0] TRIM_LAST  = 5'd13;
    localparam logic [4:0] KDCO_STEP  = 5'd11;
    localparam logic [4:0] WAKE_LAST  = 5'd7;
    localparam logic [4:0] RATIO_LAST = 5'd6;

    localparam int START_BIT   = 0;
    localparam int STANDBY_BIT = 1;
    localparam int WAKE_BIT    = 2;
    localparam int SLEEP_BIT   = 3;
    localparam int TRACK_BIT   = 4;

    state_t state;
    state_t after_reset;

    logic [11:0]        timer;
    logic               sent;
    logic [3:0]         bit_index;
    logic [3:0]         band_search;
    logic [9:0]         code_search;
    logic [15:0]        last_count;
    logic [15:0]        halt_code;
    logic               band_error;
    logic               gain_error;
    logic               ratio_pending;
    logic               settings_pending;
    logic               calibrated;
    logic               from_sleep;
    logic [4:0]         ring_cycles;
    logic [4:0]         gated_cycles;
    logic               gate_kept;
    logic               gate_shut;
    logic [11:0]        norm_trimmed;
    logic [24:0]        ratio_applied;
    logic [24:0]        ratio_next;
    logic signed [25:0] ratio_delta;

    logic [1:0]         trim_gear;
    logic               trim_minus;
    logic signed [15:0] sum_plus;
    logic [10:0]        cycles_plus;
    logic signed [15:0] sum_measured;
    logic [10:0]        cycles_measured;
    logic signed [47:0] slope_plus;
    logic signed [47:0] slope_difference;
    logic [4:0]         program_step;
    logic               issued;

    // ------------------------------------------------------------
    // helpers
    // ------------------------------------------------------------
    logic               average_start;
    logic [3:0]         average_weight;
    logic [10:0]        average_minimum;
    logic               average_done;
    logic               average_timeout;
    logic signed [15:0] average_sum;
    logic [10:0]        average_cycles;

    decision_average average (
        .clk     (clk),
        .rst     (rst),
        .d       (d_synced),
        .start   (average_start),
        .weight  (average_weight),
        .minimum (average_minimum),
        .done    (average_done),
        .timeout (average_timeout),
        .sum     (average_sum),
        .cycles  (average_cycles));

    logic               math_start;
    logic [2:0]         math_operation;
    logic signed [47:0] math_operand;
    logic [11:0]        math_multiplier;
    logic [23:0]        math_divisor;
    logic [4:0]         math_amount;
    logic               math_busy;
    logic signed [47:0] math_result;

    arithmetic math (
        .clk        (clk),
        .rst        (rst),
        .start      (math_start),
        .operation  (math_operation),
        .operand    (math_operand),
        .multiplier (math_multiplier),
        .divisor    (math_divisor),
        .amount     (math_amount),
        .busy       (math_busy),
        .result     (math_result));

    // ------------------------------------------------------------
    // comparisons
    // ------------------------------------------------------------
    logic [7:0]         target;
    logic               count_low;
    logic signed [25:0] ratio_step;
    logic [25:0]        ratio_size;
    logic [1:0]         covering_gear;
    logic signed [47:0] predicted;
    logic signed [15:0] correction;
    logic               sending;
    logic               computing;
    logic               link_done;
    logic               link_lost;
    logic               math_ready;
    logic [4:0]         next_step;
    logic [4:0]         last_step;
    logic               tracking;
    logic               calibrating;

    // the count is 8 N at modulus 16 over 128 REF cycles
    assign target    = ratio[24:17];
    assign count_low = (count <= {8'd0, target});

    always_comb begin
        ratio_step = $signed({1'b0, ratio}) - $signed({1'b0, ratio_applied});
        ratio_size = ratio_delta[25] ? 26'(-ratio_delta) : 26'(ratio_delta);
        if (ratio_size < 26'd8192)
            covering_gear = 2'd0;
        else if (ratio_size < 26'd16384)
            covering_gear = 2'd1;
        else if (ratio_size < 26'd32768)
            covering_gear = 2'd2;
        else
            covering_gear = 2'd3;
    end

    // fine code after a write, in 2^-6 LSB
    assign predicted = $signed({32'd0, fine, 6'd0}) + math_result;

    always_comb begin
        if (math_result > 48'sd32767)
            correction = 16'sh7fff;
        else if (math_result < -48'sd32767)
            correction = -16'sh7fff;
        else
            correction = math_result[15:0];
    end

    always_comb begin
        case (state)
            RING, FINE_SEND, ARM_SEND, TRIM_SEND, TRIM_APPLY, UPDATE_SEND, RATIO_SEND,
            WAKE_CLOSE, SLEEP_SEND, HALT_SEND:
                sending = 1'b1;
            default:
                sending = 1'b0;
        endcase
        computing = (state == TRIM_COMPUTE) || (state == WAKE_COMPUTE) || (state == RATIO_CHECK);
        case (state)
            BAND_SETTLE, BAND_COUNT, FINE_SEND, FINE_SETTLE, FINE_COUNT, FINE_CHECK, ACQUIRE,
            TRIM_SEND, TRIM_SETTLE_WAIT, TRIM_MEASURE, TRIM_COMPUTE:
                calibrating = 1'b1;
            default:
                calibrating = 1'b0;
        endcase
        tracking  = (state == TRACK) || (state == UPDATE_SEND) || (state == RATIO_SEND)
                 || (state == RATIO_CHECK);
    end

    // ------------------------------------------------------------
    // output gate shut
    // ------------------------------------------------------------
    // oe_synced shows the gate shut only once it samples oe after the CK_DIV
    // edge that takes the fall of out_en. After a long opening its own fall
    // shows that. An opening cut short, which happens only with the loop
    // closed and CK_DIV near the reference rate, is covered by GATE_RETURN,
    // two CK_DIV cycles (one more for a metastable first flop) and the way
    // back. A held divider clears oe, so the gate is shut then.
    assign gate_shut = div_rst || (!out_en && !oe_synced && gated_cycles >= 5'(GATE_RETURN));

    assign send       = sending && !sent && !busy;
    assign link_done  = sent && !busy && timer >= 12'(GUARD_CYCLES);
    assign link_lost  = sent && busy && timer >= 12'(LINK_TIMEOUT);
    always_comb begin
        case (state)
            TRIM_COMPUTE: last_step = TRIM_LAST;
            WAKE_COMPUTE: last_step = WAKE_LAST;
            default:      last_step = RATIO_LAST;
        endcase
    end

    // each step starts as the one before it finishes
    assign math_ready = issued && !math_busy;
    assign next_step  = math_ready ? program_step + 5'd1 : program_step;
    assign math_start = computing && (!issued || math_ready) && next_step <= last_step;

    // ------------------------------------------------------------
    // command record for each state
    // ------------------------------------------------------------
    logic        seq_open;
    logic [15:0] seq_forced;
    logic        seq_hold;
    logic        seq_freeze;
    logic [1:0]  seq_gear;

    always_comb begin
        op         = OP_UPDATE;
        seq_open   = 1'b0;
        seq_forced = {code_search, 6'd0};
        seq_hold   = 1'b0;
        seq_freeze = 1'b0;
        seq_gear   = 2'd3;
        offset     = '0;
        value      = '0;
        error      = '0;
        phase      = '0;
        wake       = 1'b0;
        keep       = 1'b0;
        relock     = 1'b0;
        ratio_sent = ratio;
        case (state)
            RING: begin
                seq_open   = 1'b1;
                seq_hold   = 1'b1;
                seq_forced = {from_sleep ? 10'd512 : search, 6'd0};
            end
            FINE_SEND, SLEEP_SEND: begin
                seq_open = 1'b1;
                seq_hold = 1'b1;
            end
            HALT_SEND: begin
                seq_open   = 1'b1;
                seq_hold   = 1'b1;
                seq_forced = halt_code;
            end
            ARM_SEND: begin
                op     = OP_ARM;
                relock = 1'b1;
                if (after_reset == TRACK) begin
                    value    = fine_set;
                    error    = error_set;
                    phase    = phase_set;
                    seq_gear = gear_set;
                end else if (after_reset == STANDBY) begin
                    keep       = 1'b1;
                    wake       = 1'b1;
                    seq_hold   = 1'b1;
                    seq_freeze = 1'b1;
                end else begin
                    value = {code_search + 10'd8, 6'd0};
                end
            end
            TRIM_SEND: begin
                seq_hold   = 1'b1;
                seq_freeze = 1'b1;
                seq_gear   = trim_gear;
                offset     = trim_minus ? -TRIM_STEP : TRIM_STEP;
            end
            TRIM_APPLY:
                relock = 1'b1;
            RATIO_SEND: begin
                op         = OP_RATIO;
                seq_gear   = covering_gear;
                value      = correction;
                ratio_sent = ratio_next;
            end
            WAKE_CLOSE: begin
                op       = OP_CORRECT;
                relock   = 1'b1;
                seq_gear = 2'(WAKE_GEAR);
                value    = correction;
            end
            default: ;
        endcase

        open       = seq_open;
        force_fine = seq_open || override[1];
        forced     = override[1] ? fine_set : seq_forced;
        hold       = seq_hold || override[4];
        freeze     = seq_freeze || override[2];
        gear       = override[2] ? gear_set : seq_gear;
        norm       = override[3] ? norm_set : norm_trimmed;
    end

    // ------------------------------------------------------------
    // arithmetic programs
    // ------------------------------------------------------------
    always_comb begin
        math_operation  = LOAD_VALUE;
        math_operand    = '0;
        math_multiplier = norm;
        math_divisor    = '0;
        math_amount     = '0;
        case (state)
            // slopes of both steps, K_DCO in kHz/LSB, then NORM
            TRIM_COMPUTE: case (next_step)
                5'd0:  math_operand = 48'(sum_plus) <<< 12;
                5'd1:  begin math_operation = DIVIDE; math_divisor = 24'(cycles_plus); math_amount = 5'd18; end
                5'd2:  math_operand = 48'(sum_measured) <<< 12;
                5'd3:  begin math_operation = DIVIDE; math_divisor = 24'(cycles_measured); math_amount = 5'd18; end
                5'd4:  math_operand = slope_plus - math_result;
                5'd5, 5'd6, 5'd7, 5'd8, 5'd9, 5'd10:
                       math_operation = TIMES_FIVE;
                5'd11: begin math_operation = SHIFT_RIGHT; math_amount = 5'd17; end
                5'd12: math_operand = NORM_NUMERATOR;
                5'd13: begin math_operation = DIVIDE; math_divisor = slope_difference[23:0]; math_amount = 5'd14; end
                default: ;
            endcase
            // integrator correction -S NORM 2500 / (M 1024), in 2^-6 LSB
            WAKE_COMPUTE: case (next_step)
                5'd0:  math_operand = -48'(sum_measured);
                5'd1:  math_operation = MULTIPLY;
                5'd2, 5'd3, 5'd4, 5'd5:
                       math_operation = TIMES_FIVE;
                5'd6:  begin math_operation = SHIFT_RIGHT; math_amount = 5'd8; end
                5'd7:  begin math_operation = DIVIDE; math_divisor = 24'(cycles_measured); math_amount = 5'd18; end
                default: ;
            endcase
            // fine code step of a ratio write, dR NORM 2500 / 2^24 in 2^-6 LSB
            RATIO_CHECK: case (next_step)
                5'd0:  math_operand = 48'(ratio_delta) >>> 6;
                5'd1:  math_operation = MULTIPLY;
                5'd2, 5'd3, 5'd4, 5'd5:
                       math_operation = TIMES_FIVE;
                5'd6:  begin math_operation = SHIFT_RIGHT; math_amount = 5'd16; end
                default: ;
            endcase
            default: ;
        endcase
    end

    // ------------------------------------------------------------
    // state machine
    // ------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state            <= IDLE;
            after_reset      <= ACQUIRE;
            timer            <= '0;
            sent             <= 1'b0;
            bit_index        <= '0;
            band_search      <= 4'd8;
            code_search      <= '0;
            last_count       <= '0;
            halt_code        <= '0;
            band_error       <= 1'b0;
            gain_error       <= 1'b0;
            ratio_pending    <= 1'b0;
            settings_pending <= 1'b0;
            calibrated       <= 1'b0;
            from_sleep       <= 1'b0;
            norm_trimmed     <= 12'd256;
            ratio_applied    <= {5'd16, 20'd0};
            ratio_next       <= {5'd16, 20'd0};
            ratio_delta      <= '0;
            trim_gear        <= '0;
            trim_minus       <= 1'b0;
            sum_plus         <= '0;
            cycles_plus      <= '0;
            sum_measured     <= '0;
            cycles_measured  <= '0;
            slope_plus       <= '0;
            slope_difference <= '0;
            kdco             <= '0;
            program_step     <= '0;
            issued           <= 1'b0;
            count_start      <= 1'b0;
            average_start    <= 1'b0;
            average_weight   <= 4'd1;
            average_minimum  <= '0;
            bias_en          <= 1'b0;
            ring_en          <= 1'b0;
            div_rst          <= 1'b1;
            out_en           <= 1'b0;
            buffer_hold      <= 1'b0;
            ring_cycles      <= '0;
            gated_cycles     <= '0;
            gate_kept        <= 1'b0;
        end else begin
            count_start   <= 1'b0;
            average_start <= 1'b0;
            timer         <= (timer == 12'hfff) ? timer : timer + 12'd1;

            // ------------------------------------------------------------
            // output gate
            // ------------------------------------------------------------
            // The gate opens on the first lock in TRACK after a start or a
            // wake, and stays open through later writes and recalibrations.
            // The output buffers' AC-coupled bias takes about 50 ns to settle
            // after ring_en rises, so the ring must also have run
            // BUFFER_CYCLES (64 ns) first.
            ring_cycles  <= !ring_en ? '0 : (ring_cycles == 5'd31) ? ring_cycles : ring_cycles + 5'd1;
            gated_cycles <= out_en ? '0 : (gated_cycles == 5'd31) ? gated_cycles : gated_cycles + 5'd1;
            if (state == TRACK && lock && ring_cycles >= 5'(BUFFER_CYCLES))
                out_en <= 1'b1;
            // a halted calibration leaves the ring off target, so the PHY gets no clock
            if (state == HALT_SEND || state == HALT)
                out_en <= 1'b0;

            // Every clock and output buffer is held static in sleep once the
            // ring has stopped, and let go as the state leaves sleep, on the
            // edge that raises ring_en again. Held, a buffer's AC-coupled bias
            // sits at ground and needs about 50 ns to settle after release,
            // which the output gate's BUFFER_CYCLES covers.
            buffer_hold <= (state == SLEEP) && !ring_en;

            if (ratio_apply)
                ratio_pending <= 1'b1;
            if (settings_written)
                settings_pending <= 1'b1;

            // every record sent carries the ratio and the settings
            if (send) begin
                sent             <= 1'b1;
                timer            <= '0;
                settings_pending <= settings_written;
                if (op == OP_ARM) begin
                    ratio_applied <= ratio;
                    ratio_pending <= ratio_apply;
                end
                if (op == OP_RATIO)
                    ratio_applied <= ratio_next;
            end

            if (math_ready) begin
                issued       <= 1'b0;
                program_step <= next_step;
            end
            if (math_start)
                issued <= 1'b1;

            // ------------------------------------------------------------
            // commands from the bus
            // ------------------------------------------------------------
            if (command[TRACK_BIT]) begin
                state        <= ARM_SEND;
                out_en       <= 1'b0;
                gate_kept    <= 1'b0;
                after_reset  <= TRACK;
                band_search  <= band_set;
                norm_trimmed <= norm_set;
                band_error   <= 1'b0;
                gain_error   <= 1'b0;
                calibrated   <= 1'b1;
                from_sleep   <= 1'b0;
                bias_en      <= 1'b1;
                ring_en      <= 1'b1;
                div_rst      <= 1'b0;
                sent         <= 1'b0;
                timer        <= '0;
            end else if (command[START_BIT]) begin
                if (bias_en)
                    state <= RING;
                else
                    state <= BIAS;
                out_en     <= 1'b0;
                band_error <= 1'b0;
                gain_error <= 1'b0;
                calibrated <= 1'b0;
                from_sleep <= 1'b0;
                bias_en    <= 1'b1;
                sent       <= 1'b0;
                timer      <= '0;
            end else if (command[SLEEP_BIT]) begin
                if (ring_en && !div_rst)
                    state <= SLEEP_SEND;
                else
                    state <= SLEEP;
                out_en <= 1'b0;
                sent   <= 1'b0;
                timer  <= '0;
            end else if (command[STANDBY_BIT] && state == TRACK) begin
                state       <= ARM_SEND;
                out_en      <= 1'b0;
                gate_kept   <= 1'b0;
                after_reset <= STANDBY;
                sent        <= 1'b0;
                timer       <= '0;
            end else if (command[WAKE_BIT] && state == STANDBY) begin
                state   <= WAKE_WAIT;
                div_rst <= 1'b0;
                timer   <= '0;
            end else if (command[WAKE_BIT] && state == SLEEP) begin
                if (calibrated || bias_en)
                    state <= RING;
                else
                    state <= BIAS;
                from_sleep <= calibrated;
                bias_en    <= 1'b1;
                sent       <= 1'b0;
                timer      <= '0;
            end else if (ratio_pending && calibrating) begin
                // a new target during calibration starts it again
                state <= RING;
                sent  <= 1'b0;
                timer <= '0;
            end else begin
                case (state)
                    BIAS:
                        if (timer >= 12'(BIAS_CYCLES - 1)) begin
                            state <= RING;
                            sent  <= 1'b0;
                        end

                    // ring and divider on, loop opened at the search code
                    RING: begin
                        ring_en <= 1'b1;
                        div_rst <= 1'b0;
                        if (link_done) begin
                            sent          <= 1'b0;
                            timer         <= '0;
                            ratio_pending <= ratio_apply;
                            if (from_sleep) begin
                                state       <= FINE_SEND;
                                bit_index   <= 4'd9;
                                code_search <= 10'd512;
                            end else begin
                                state       <= BAND_SETTLE;
                                bit_index   <= 4'd3;
                                band_search <= 4'd8;
                            end
                        end else if (link_lost) begin
                            state      <= HALT;
                            band_error <= 1'b1;
                        end
                    end

                    // ------------------------------------------------------------
                    // band search, binary over 16 bands
                    // ------------------------------------------------------------
                    BAND_SETTLE:
                        if (timer >= 12'(SETTLE_CYCLES - 1)) begin
                            state       <= BAND_COUNT;
                            count_start <= 1'b1;
                        end

                    BAND_COUNT:
                        if (count_done) begin
                            if (!count_low)
                                band_search[bit_index[1:0]] <= 1'b0;
                            timer <= '0;
                            if (bit_index == 4'd0) begin
                                state       <= FINE_SEND;
                                bit_index   <= 4'd9;
                                code_search <= 10'd512;
                                sent        <= 1'b0;
                            end else begin
                                state                               <= BAND_SETTLE;
                                bit_index                           <= bit_index - 4'd1;
                                band_search[bit_index[1:0] - 2'd1] <= 1'b1;
                            end
                        end

                    // ------------------------------------------------------------
                    // fine search, code bits 9 down to 4
                    // ------------------------------------------------------------
                    FINE_SEND:
                        if (link_done) begin
                            sent  <= 1'b0;
                            state <= FINE_SETTLE;
                            timer <= '0;
                        end else if (link_lost) begin
                            state      <= HALT;
                            band_error <= 1'b1;
                        end

                    FINE_SETTLE:
                        if (timer >= 12'(SETTLE_CYCLES - 1)) begin
                            state       <= FINE_COUNT;
                            count_start <= 1'b1;
                        end

                    FINE_COUNT:
                        if (count_done) begin
                            last_count <= count;
                            if (!count_low)
                                code_search[bit_index] <= 1'b0;
                            if (bit_index == 4'd4) begin
                                state <= FINE_CHECK;
                            end else begin
                                state                         <= FINE_SEND;
                                bit_index                     <= bit_index - 4'd1;
                                code_search[bit_index - 4'd1] <= 1'b1;
                            end
                        end

                    // a code at either end that still misses by two counts
                    FINE_CHECK: begin
                        sent  <= 1'b0;
                        timer <= '0;
                        if ((code_search == 10'd1008 && last_count + 16'(COUNT_MARGIN) < {8'd0, target})
                                || (code_search == 10'd0 && last_count > {8'd0, target} + 16'(COUNT_MARGIN))) begin
                            state      <= HALT_SEND;
                            halt_code  <= {code_search, 6'd0};
                            band_error <= 1'b1;
                        end else begin
                            state       <= ARM_SEND;
                            after_reset <= ACQUIRE;
                            gate_kept   <= out_en;
                            out_en      <= 1'b0;
                        end
                    end

                    // ------------------------------------------------------------
                    // loop closing: arm, reset the divider, release on REF
                    // ------------------------------------------------------------
                    // A held divider clears oe at once, so the divider is held
                    // only with the gate seen shut. A rerun calibration shuts
                    // the gate for the arming and opens it again at the release.
                    ARM_SEND:
                        if (link_done && gate_shut) begin
                            sent    <= 1'b0;
                            state   <= RESET;
                            div_rst <= 1'b1;
                            timer   <= '0;
                        end else if (link_lost) begin
                            state      <= HALT;
                            band_error <= 1'b1;
                        end

                    RESET:
                        if (timer >= 12'(RESET_CYCLES - 1)) begin
                            state <= after_reset;
                            timer <= '0;
                            if (after_reset != STANDBY) begin
                                div_rst <= 1'b0;
                                out_en  <= gate_kept;
                            end
                        end

                    ACQUIRE:
                        if (lock_synced && timer >= 12'(TRACK_SETTLE)) begin
                            timer      <= '0;
                            trim_gear  <= '0;
                            trim_minus <= 1'b0;
                            if (from_sleep)
                                state <= TRACK;
                            else
                                state <= TRIM_SEND;
                            from_sleep <= 1'b0;
                        end else if (timer >= 12'(ACQUIRE_LIMIT)) begin
                            state      <= HALT_SEND;
                            halt_code  <= {code_search, 6'd0};
                            band_error <= 1'b1;
                        end

                    // ------------------------------------------------------------
                    // gain trim: filter held, gear frozen, fine code +4 and -4
                    // ------------------------------------------------------------
                    TRIM_SEND:
                        if (link_done) begin
                            sent  <= 1'b0;
                            state <= TRIM_SETTLE_WAIT;
                            timer <= '0;
                        end else if (link_lost) begin
                            state      <= HALT;
                            gain_error <= 1'b1;
                        end

                    TRIM_SETTLE_WAIT:
                        if (timer >= 12'(TRIM_SETTLE - 1)) begin
                            state           <= TRIM_MEASURE;
                            average_start   <= 1'b1;
                            average_weight  <= 4'd1 << trim_gear;
                            average_minimum <= (trim_gear == 2'd0) ? 11'(TRIM_WINDOW_0) : 11'(TRIM_WINDOW_1);
                        end

                    TRIM_MEASURE:
                        if (average_done) begin
                            if (average_timeout) begin
                                // the step left the gear's range: widen and start again
                                trim_minus <= 1'b0;
                                if (trim_gear == 2'(TRIM_GEAR_LAST)) begin
                                    state      <= HALT_SEND;
                                    halt_code  <= integral;
                                    gain_error <= 1'b1;
                                end else begin
                                    trim_gear <= trim_gear + 2'd1;
                                    state     <= TRIM_SEND;
                                end
                            end else if (!trim_minus) begin
                                sum_plus    <= average_sum;
                                cycles_plus <= average_cycles;
                                trim_minus  <= 1'b1;
                                state       <= TRIM_SEND;
                            end else begin
                                sum_measured    <= average_sum;
                                cycles_measured <= average_cycles;
                                program_step    <= '0;
                                issued          <= 1'b0;
                                state           <= TRIM_COMPUTE;
                            end
                        end

                    TRIM_COMPUTE:
                        if (math_ready) begin
                            case (program_step)
                                5'd1: slope_plus       <= math_result;
                                5'd4: slope_difference <= math_result;
                                default: ;
                            endcase
                            if (program_step == KDCO_STEP) begin
                                kdco <= (slope_difference <= 0) ? 16'd0
                                      : (math_result > 48'sd65535) ? 16'hffff : math_result[15:0];
                                if (slope_difference <= 0 || math_result < KDCO_MIN
                                        || math_result > KDCO_MAX) begin
                                    state      <= HALT_SEND;
                                    halt_code  <= integral;
                                    gain_error <= 1'b1;
                                end
                            end
                            if (program_step == TRIM_LAST) begin
                                norm_trimmed <= (math_result > 48'sd4095) ? 12'd4095
                                              : (math_result < 48'sd1) ? 12'd1 : math_result[11:0];
                                state        <= TRIM_APPLY;
                            end
                        end

                    TRIM_APPLY:
                        if (link_done) begin
                            sent       <= 1'b0;
                            state      <= TRACK;
                            calibrated <= 1'b1;
                            timer      <= '0;
                        end else if (link_lost) begin
                            state      <= HALT;
                            gain_error <= 1'b1;
                        end

                    // ------------------------------------------------------------
                    // track: writes, settings and loss on a railed code
                    // ------------------------------------------------------------
                    // a write is computed first, then sent with its code step
                    TRACK:
                        if (ratio_pending && !busy) begin
                            state         <= RATIO_CHECK;
                            ratio_pending <= ratio_apply;
                            ratio_next    <= ratio;
                            ratio_delta   <= ratio_step;
                            program_step  <= '0;
                            issued        <= 1'b0;
                        end else if (settings_pending && !busy) begin
                            state <= UPDATE_SEND;
                        end else if (timer >= 12'(TRACK_SETTLE) && fresh && railed && !lock_synced
                                     && override == '0) begin
                            state      <= RING;
                            calibrated <= 1'b0;
                            from_sleep <= 1'b0;
                            sent       <= 1'b0;
                        end

                    UPDATE_SEND:
                        if (link_done) begin
                            sent  <= 1'b0;
                            state <= TRACK;
                        end else if (link_lost) begin
                            sent  <= 1'b0;
                            state <= TRACK;
                        end

                    // a target beyond the fine range reruns the calibration
                    RATIO_CHECK:
                        if (math_ready && program_step == RATIO_LAST) begin
                            timer <= '0;
                            sent  <= 1'b0;
                            if (override == '0 && (predicted < FINE_LOW || predicted > FINE_HIGH)) begin
                                state      <= RING;
                                calibrated <= 1'b0;
                                from_sleep <= 1'b0;
                            end else begin
                                state <= RATIO_SEND;
                            end
                        end

                    RATIO_SEND:
                        if (link_done || link_lost) begin
                            sent  <= 1'b0;
                            state <= TRACK;
                        end

                    // ------------------------------------------------------------
                    // wake: search on D in the divider domain, average, preset
                    // ------------------------------------------------------------
                    WAKE_WAIT:
                        if (timer >= 12'(WAKE_DELAY - 1)) begin
                            state           <= WAKE_MEASURE;
                            average_start   <= 1'b1;
                            average_weight  <= 4'd8;
                            average_minimum <= 11'(WAKE_WINDOW);
                        end

                    WAKE_MEASURE:
                        if (average_done) begin
                            if (average_timeout) begin
                                state      <= RING;
                                calibrated <= 1'b0;
                                from_sleep <= 1'b0;
                                sent       <= 1'b0;
                            end else begin
                                sum_measured    <= average_sum;
                                cycles_measured <= average_cycles;
                                program_step    <= '0;
                                issued          <= 1'b0;
                                state           <= WAKE_COMPUTE;
                            end
                        end

                    WAKE_COMPUTE:
                        if (math_ready && program_step == WAKE_LAST) begin
                            state <= WAKE_CLOSE;
                            sent  <= 1'b0;
                        end

                    WAKE_CLOSE:
                        if (link_done) begin
                            sent  <= 1'b0;
                            state <= TRACK;
                            timer <= '0;
                        end else if (link_lost) begin
                            state      <= HALT;
                            band_error <= 1'b1;
                        end

                    // ------------------------------------------------------------
                    // sleep: loop opened first, then divider and ring stopped
                    // ------------------------------------------------------------
                    // a lost link means CK_DIV has stopped, and oe with it
                    SLEEP_SEND:
                        if ((link_done && gate_shut) || link_lost) begin
                            sent    <= 1'b0;
                            state   <= SLEEP;
                            div_rst <= 1'b1;
                        end

                    // The ring stops at least OUTPUT_LEAD cycles after out_en
                    // fell and never before the gate is shut, so that every
                    // output buffer has gated its output on a whole pulse. The
                    // link alone can take fewer cycles.
                    SLEEP: begin
                        div_rst <= 1'b1;
                        if (gated_cycles >= 5'(OUTPUT_LEAD) && gate_shut)
                            ring_en <= 1'b0;
                    end

                    HALT_SEND:
                        if (link_done || link_lost) begin
                            sent  <= 1'b0;
                            state <= HALT;
                        end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------
    // outputs
    // ------------------------------------------------------------
    logic [3:0] state_code;

    always_comb begin
        case (state)
            IDLE:                                   state_code = CODE_IDLE;
            BIAS:                                   state_code = CODE_BIAS;
            RING:                                   state_code = from_sleep ? CODE_FINE : CODE_BAND;
            BAND_SETTLE, BAND_COUNT:                state_code = CODE_BAND;
            FINE_SEND, FINE_SETTLE, FINE_COUNT, FINE_CHECK:
                                                    state_code = CODE_FINE;
            ARM_SEND, RESET:
                case (after_reset)
                    TRACK:   state_code = CODE_LOAD;
                    STANDBY: state_code = CODE_STANDBY;
                    default: state_code = CODE_ACQUIRE;
                endcase
            ACQUIRE:                                state_code = CODE_ACQUIRE;
            TRIM_SEND, TRIM_SETTLE_WAIT, TRIM_MEASURE, TRIM_COMPUTE, TRIM_APPLY:
                                                    state_code = CODE_TRIM;
            TRACK, UPDATE_SEND, RATIO_SEND, RATIO_CHECK:
                                                    state_code = CODE_TRACK;
            STANDBY:                                state_code = CODE_STANDBY;
            WAKE_WAIT, WAKE_MEASURE, WAKE_COMPUTE, WAKE_CLOSE:
                                                    state_code = CODE_WAKE;
            SLEEP_SEND, SLEEP:                      state_code = CODE_SLEEP;
            default:                                state_code = CODE_HALT;
        endcase
    end

    assign band   = override[0] ? band_set : band_search;
    assign lock   = tracking && lock_synced && alive;
    assign status = {out_en, range_seen, gain_error, band_error, state_code, lock};

endmodule
