// ------------------------------------------------------------
// ref_link.sv: command record and read-back copies on CK_REF
// ------------------------------------------------------------
module ref_link (
    input  logic               clk,
    input  logic               rst,

    input  logic               send,
    input  logic [1:0]         op,
    input  logic               open,
    input  logic               force_fine,
    input  logic [15:0]        forced,
    input  logic               hold,
    input  logic               freeze,
    input  logic [1:0]         gear,
    input  logic [11:0]        norm,
    input  logic signed [3:0]  offset,
    input  logic [7:0]         window,
    input  logic [24:0]        ratio,
    input  logic [15:0]        value,
    input  logic [15:0]        error,
    input  logic [5:0]         phase,
    input  logic               wake,
    input  logic               keep,
    input  logic               relock,
    output logic               busy,

    output logic               command_request,
    output logic [1:0]         command_op,
    output logic               command_open,
    output logic               command_force,
    output logic [15:0]        command_forced,
    output logic               command_hold,
    output logic               command_freeze,
    output logic [1:0]         command_gear,
    output logic [11:0]        command_norm,
    output logic signed [3:0]  command_offset,
    output logic [7:0]         command_window,
    output logic [24:0]        command_ratio,
    output logic [15:0]        command_value,
    output logic [15:0]        command_error,
    output logic [5:0]         command_phase,
    output logic               command_wake,
    output logic               command_keep,
    output logic               command_relock,
    input  logic               command_acknowledge,

    output logic               snapshot_request,
    input  logic               snapshot_acknowledge,
    input  logic [9:0]         snapshot_fine,
    input  logic [15:0]        snapshot_integral,
    input  logic [1:0]         snapshot_gear,
    input  logic [5:0]         snapshot_phase,
    input  logic [15:0]        snapshot_error,
    input  logic               snapshot_railed,
    input  logic               snapshot_range,
    input  logic               snapshot_running,

    output logic [9:0]         fine,
    output logic [15:0]        integral,
    output logic [1:0]         gear_in_use,
    output logic [5:0]         phase_in_use,
    output logic [15:0]        error_in_use,
    output logic               railed,
    output logic               range_seen,
    output logic               running,
    output logic               fresh,

    input  logic               lock_div,
    input  logic               d,
    output logic               lock_synced,
    output logic               d_synced
);

    // ------------------------------------------------------------
    // levels and toggles from CK_DIV
    // ------------------------------------------------------------
    logic acknowledge_synced;
    logic snapshot_synced;

    synchroniser #(.WIDTH(4)) level_sync (
        .clk    (clk),
        .rst    (rst),
        .source ({command_acknowledge, snapshot_acknowledge, lock_div, d}),
        .synced ({acknowledge_synced, snapshot_synced, lock_synced, d_synced}));

    assign busy = (command_request != acknowledge_synced);

    // ------------------------------------------------------------
    // command record, held still until acknowledged
    // ------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            command_request <= 1'b0;
            command_op      <= '0;
            command_open    <= 1'b1;
            command_force   <= 1'b1;
            command_forced  <= 16'h8000;
            command_hold    <= 1'b1;
            command_freeze  <= 1'b0;
            command_gear    <= 2'd3;
            command_norm    <= 12'd256;
            command_offset  <= '0;
            command_window  <= 8'd8;
            command_ratio   <= {5'd16, 20'd0};
            command_value   <= 16'h8000;
            command_error   <= '0;
            command_phase   <= '0;
            command_wake    <= 1'b0;
            command_keep    <= 1'b0;
            command_relock  <= 1'b0;
        end else if (send && !busy) begin
            command_request <= !command_request;
            command_op      <= op;
            command_open    <= open;
            command_force   <= force_fine;
            command_forced  <= forced;
            command_hold    <= hold;
            command_freeze  <= freeze;
            command_gear    <= gear;
            command_norm    <= norm;
            command_offset  <= offset;
            command_window  <= window;
            command_ratio   <= ratio;
            command_value   <= value;
            command_error   <= error;
            command_phase   <= phase;
            command_wake    <= wake;
            command_keep    <= keep;
            command_relock  <= relock;
        end
    end

    // ------------------------------------------------------------
    // snapshot copies, refreshed while CK_DIV runs
    // ------------------------------------------------------------
    // The shadow on CK_DIV changes only after it sees a new request, and
    // the request toggles here on the same edge as the copy, so the copy
    // always samples a still shadow.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            snapshot_request <= 1'b0;
            fine             <= 10'd512;
            integral         <= 16'h8000;
            gear_in_use      <= 2'd3;
            phase_in_use     <= '0;
            error_in_use     <= '0;
            railed           <= 1'b0;
            range_seen       <= 1'b0;
            running          <= 1'b0;
            fresh            <= 1'b0;
        end else begin
            fresh <= 1'b0;
            if (snapshot_synced == snapshot_request) begin
                snapshot_request <= !snapshot_request;
                fine             <= snapshot_fine;
                integral         <= snapshot_integral;
                gear_in_use      <= snapshot_gear;
                phase_in_use     <= snapshot_phase;
                error_in_use     <= snapshot_error;
                railed           <= snapshot_railed;
                range_seen       <= snapshot_range;
                running          <= snapshot_running;
                fresh            <= 1'b1;
            end
        end
    end

endmodule
