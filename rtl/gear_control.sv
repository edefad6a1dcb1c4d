// ------------------------------------------------------------
// gear_control.sv: FDC gear, lock and loss of lock
// ------------------------------------------------------------
module gear_control (
    input  logic               clk,
    input  logic               rst,
    input  logic               d,
    input  logic               run,
    input  logic signed [15:0] error,
    input  logic [9:0]         fine_int,
    input  logic [7:0]         window,
    input  logic               load,
    input  logic               raise,
    input  logic               freeze,
    input  logic [1:0]         value,
    input  logic               clear,
    output logic [1:0]         gear,
    output logic               lock,
    output logic               railed
);

    localparam int WIDEN_RUN   = 8;
    localparam int NARROW_SPAN = 32;
    localparam int NARROW_SUM  = 8;
    localparam int LOSS_RUN    = 32;
    localparam int LOCK_CYCLES = 64;

    localparam logic signed [6:0] SPAN_LIMIT = 7'(NARROW_SUM);

    // ------------------------------------------------------------
    // gear from the decisions
    // ------------------------------------------------------------
    logic       d_last;
    logic [2:0] widen_count;
    logic [4:0] span_count;
    logic signed [6:0] span_sum;

    logic [3:0] widen_next;
    logic       widen;
    logic       narrow;
    logic       restart;
    logic signed [6:0] span_sum_next;

    always_comb begin
        widen_next = (d == d_last) ? {1'b0, widen_count} + 4'd1 : 4'd1;
        widen      = (widen_next == 4'(WIDEN_RUN)) && (gear != 2'd3);

        span_sum_next = span_sum + (d ? 7'sd1 : -7'sd1);
        narrow = !widen && (span_count == 5'(NARROW_SPAN - 1)) && (gear != 2'd0)
              && (span_sum_next <= SPAN_LIMIT) && (span_sum_next >= -SPAN_LIMIT);

        restart = freeze || load || (raise && value > gear);
    end

    // a window restarts on every gear change and every 32 cycles
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            d_last      <= 1'b0;
            widen_count <= '0;
            span_count  <= '0;
            span_sum    <= '0;
            gear        <= 2'd3;
        end else if (restart) begin
            d_last      <= d;
            widen_count <= '0;
            span_count  <= '0;
            span_sum    <= '0;
            gear        <= value;
        end else if (run) begin
            d_last      <= d;
            widen_count <= (widen_next == 4'(WIDEN_RUN)) ? 3'd0 : widen_next[2:0];
            if (widen) begin
                gear       <= gear + 2'd1;
                span_count <= '0;
                span_sum   <= '0;
            end else begin
                if (narrow)
                    gear <= gear - 2'd1;
                span_count <= span_count + 5'd1;
                span_sum   <= (span_count == 5'(NARROW_SPAN - 1)) ? 7'sd0 : span_sum_next;
            end
        end
    end

    // ------------------------------------------------------------
    // lock and loss of lock
    // ------------------------------------------------------------
    // The same-sign rule counts only in the widest gear, because a legal
    // frequency write holds D for longer than 32 cycles while the gear widens.
    logic [5:0] run_count;
    logic [6:0] inside_count, outside_count, rail_count;
    logic       in_window, at_end;
    logic [5:0] run_next;
    logic [6:0] inside_next, outside_next, rail_next;
    logic       loss;
    logic signed [15:0] limit;

    always_comb begin
        limit     = $signed({8'd0, window});
        in_window = (error <= limit) && (error >= -limit);
        at_end    = (fine_int == 10'd0) || (fine_int == 10'd1023);

        if (gear != 2'd3)
            run_next = 6'd0;
        else if (d == d_last && run_count != 6'd0)
            run_next = (run_count == 6'd63) ? run_count : run_count + 6'd1;
        else
            run_next = 6'd1;

        inside_next  = !in_window ? 7'd0 : (inside_count == 7'(LOCK_CYCLES)) ? inside_count : inside_count + 7'd1;
        outside_next = in_window  ? 7'd0 : (outside_count == 7'(LOCK_CYCLES)) ? outside_count : outside_count + 7'd1;
        rail_next    = !at_end ? 7'd0 : (rail_count == 7'(LOCK_CYCLES)) ? rail_count : rail_count + 7'd1;

        loss = (run_next >= 6'(LOSS_RUN)) || (outside_next == 7'(LOCK_CYCLES))
            || (rail_next == 7'(LOCK_CYCLES));
    end

    // a loss restarts the in-window count, so lock needs 64 clean cycles again
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            run_count     <= '0;
            inside_count  <= '0;
            outside_count <= '0;
            rail_count    <= '0;
            lock          <= 1'b0;
        end else if (clear || !run) begin
            run_count     <= '0;
            inside_count  <= '0;
            outside_count <= '0;
            rail_count    <= '0;
            lock          <= 1'b0;
        end else begin
            run_count     <= run_next;
            inside_count  <= loss ? 7'd0 : inside_next;
            outside_count <= outside_next;
            rail_count    <= rail_next;
            if (loss)
                lock <= 1'b0;
            else if (inside_next == 7'(LOCK_CYCLES))
                lock <= 1'b1;
        end
    end

    assign railed = (rail_count == 7'(LOCK_CYCLES));

endmodule
