// ------------------------------------------------------------
// loop_control.sv: commands, modes and wake search on CK_DIV
// ------------------------------------------------------------
module loop_control (
    input  logic               clk,
    input  logic               rst,
    input  logic               div_rst,

    input  logic               command_request,
    input  logic [1:0]         command_op,
    input  logic               command_open,
    input  logic               command_force,
    input  logic [15:0]        command_forced,
    input  logic               command_hold,
    input  logic               command_freeze,
    input  logic [1:0]         command_gear,
    input  logic [11:0]        command_norm,
    input  logic signed [3:0]  command_offset,
    input  logic [7:0]         command_window,
    input  logic [24:0]        command_ratio,
    input  logic [15:0]        command_value,
    input  logic [15:0]        command_error,
    input  logic [5:0]         command_phase,
    input  logic               command_wake,
    input  logic               command_keep,
    input  logic               command_relock,
    output logic               command_acknowledge,

    input  logic [1:0]         gear,
    input  logic [15:0]        filter_fine,
    input  logic [15:0]        integral,
    input  logic signed [15:0] error,
    input  logic [5:0]         code,
    input  logic [9:0]         code_in_use,
    input  logic               range_error,
    input  logic               railed,

    output logic               fdc_open,
    output logic               fdc_load,
    output logic               fdc_hold,
    output logic [5:0]         step,
    output logic [4:0]         n_int,
    output logic [19:0]        n_frac,
    output logic [5:0]         phase_preset,

    output logic [11:0]        norm,
    output logic               filter_hold,
    output logic               load_integral,
    output logic [15:0]        preset_fine,
    output logic               load_error,
    output logic [15:0]        preset_error,
    output logic               correct,
    output logic [15:0]        correction,

    output logic [15:0]        dco_fine,
    output logic signed [3:0]  offset,

    output logic               gear_run,
    output logic               gear_load,
    output logic               gear_raise,
    output logic               gear_freeze,
    output logic [1:0]         gear_value,
    output logic               gear_clear,
    output logic [7:0]         window,

    input  logic               snapshot_request,
    output logic               snapshot_acknowledge,
    output logic [9:0]         snapshot_fine,
    output logic [15:0]        snapshot_integral,
    output logic [1:0]         snapshot_gear,
    output logic [5:0]         snapshot_phase,
    output logic [15:0]        snapshot_error,
    output logic               snapshot_railed,
    output logic               snapshot_range,
    output logic               snapshot_running
);

    localparam logic [1:0] OP_ARM     = 2'd1;
    localparam logic [1:0] OP_RATIO   = 2'd2;
    localparam logic [1:0] OP_CORRECT = 2'd3;

    // ------------------------------------------------------------
    // command handshake
    // ------------------------------------------------------------
    // The record is held still by CK_REF from the request toggle until the
    // acknowledge comes back, so it is sampled here only on the capture edge.
    logic request_synced;
    logic capture;

    synchroniser request_sync (
        .clk (clk), .rst (rst), .source (command_request), .synced (request_synced));

    assign capture = (request_synced != command_acknowledge);

    logic arm_now, ratio_now, correct_now;

    assign arm_now     = capture && command_op == OP_ARM;
    assign ratio_now   = capture && command_op == OP_RATIO;
    assign correct_now = capture && command_op == OP_CORRECT;

    // ------------------------------------------------------------
    // settings kept between commands
    // ------------------------------------------------------------
    logic        open_kept, force_kept, hold_kept, freeze_kept;
    logic [15:0] forced_kept;
    logic [1:0]  gear_kept;
    logic [24:0] ratio_kept;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            command_acknowledge <= 1'b0;
            open_kept   <= 1'b1;
            force_kept  <= 1'b1;
            forced_kept <= 16'h8000;
            hold_kept   <= 1'b1;
            freeze_kept <= 1'b0;
            gear_kept   <= 2'd3;
            norm        <= 12'd256;
            offset      <= '0;
            window      <= 8'd8;
            ratio_kept  <= {5'd16, 20'd0};
        end else if (capture) begin
            command_acknowledge <= request_synced;
            open_kept   <= command_open;
            force_kept  <= command_force;
            forced_kept <= command_forced;
            hold_kept   <= command_hold;
            freeze_kept <= command_freeze;
            gear_kept   <= command_gear;
            norm        <= command_norm;
            offset      <= command_offset;
            window      <= command_window;
            if (arm_now || ratio_now)
                ratio_kept <= command_ratio;
        end
    end

    // ------------------------------------------------------------
    // arming and the first edges after a divider release
    // ------------------------------------------------------------
    // div_rst clears started at once and is released a whole division cycle
    // before the next CK_DIV edge, because the divider is held in reset with
    // it, so started needs no synchroniser. The first edge after a release
    // carries a decision taken while the divider was stopped, so it only
    // waits; the loop runs from the second.
    logic started;
    logic armed;
    logic reset_seen;
    logic waiting;
    logic running;

    always_ff @(posedge clk or posedge div_rst) begin
        if (div_rst)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    assign waiting = armed && !(reset_seen && started);
    assign running = !open_kept && !waiting && !arm_now;

    // ------------------------------------------------------------
    // wake search: six decisions, one every other edge
    // ------------------------------------------------------------
    logic       wake;
    logic [3:0] search_index;
    logic       searching;
    logic       range_seen;

    assign searching = wake && running;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            armed        <= 1'b0;
            reset_seen   <= 1'b0;
            wake         <= 1'b0;
            search_index <= '0;
            range_seen   <= 1'b0;
        end else if (arm_now) begin
            armed        <= 1'b1;
            reset_seen   <= 1'b0;
            wake         <= command_wake;
            search_index <= '0;
            range_seen   <= 1'b0;
        end else begin
            if (!started)
                reset_seen <= 1'b1;
            if (armed && reset_seen && started)
                armed <= 1'b0;
            if (searching) begin
                search_index <= search_index + 4'd1;
                if (search_index == 4'd11)
                    wake <= 1'b0;
            end
            if (running && range_error)
                range_seen <= 1'b1;
        end
    end

    // the six decisions ride on the gear's own feedback, so a ring that
    // drifted in standby is followed while the phase is searched
    always_comb begin
        if (!running)
            step = '0;
        else if (searching && !search_index[0])
            step = (6'd32 >> search_index[3:1]) + (6'd1 << gear);
        else
            step = 6'd1 << gear;
    end

    // ------------------------------------------------------------
    // datapath controls
    // ------------------------------------------------------------
    assign {n_int, n_frac} = (arm_now || ratio_now) ? command_ratio : ratio_kept;
    assign phase_preset    = command_phase;

    assign fdc_load = arm_now;
    assign fdc_open = open_kept && !arm_now;
    assign fdc_hold = !running;

    assign filter_hold   = hold_kept || !running;
    assign load_integral = arm_now && !command_keep;
    assign preset_fine   = command_value;
    assign load_error    = arm_now;
    assign preset_error  = command_error;
    assign correct       = correct_now || ratio_now;
    assign correction    = command_value;

    assign dco_fine = force_kept ? forced_kept : filter_fine;

    assign gear_run    = running;
    assign gear_load   = capture && (command_op == OP_ARM || command_op == OP_CORRECT || command_freeze);
    assign gear_raise  = ratio_now;
    assign gear_freeze = freeze_kept && !capture;
    assign gear_value  = capture ? command_gear : gear_kept;
    assign gear_clear  = capture && command_relock;

    // ------------------------------------------------------------
    // snapshot for the read-back registers
    // ------------------------------------------------------------
    logic snapshot_synced;

    synchroniser snapshot_sync (
        .clk (clk), .rst (rst), .source (snapshot_request), .synced (snapshot_synced));

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            snapshot_acknowledge <= 1'b0;
            snapshot_fine        <= 10'd512;
            snapshot_integral    <= 16'h8000;
            snapshot_gear        <= 2'd3;
            snapshot_phase       <= '0;
            snapshot_error       <= '0;
            snapshot_railed      <= 1'b0;
            snapshot_range       <= 1'b0;
            snapshot_running     <= 1'b0;
        end else if (snapshot_synced != snapshot_acknowledge) begin
            snapshot_acknowledge <= snapshot_synced;
            snapshot_fine        <= code_in_use;
            snapshot_integral    <= integral;
            snapshot_gear        <= gear;
            snapshot_phase       <= code;
            snapshot_error       <= error;
            snapshot_railed      <= railed;
            snapshot_range       <= range_seen;
            snapshot_running     <= running;
        end
    end

endmodule
