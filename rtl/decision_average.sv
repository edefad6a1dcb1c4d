// ------------------------------------------------------------
// decision_average.sv: weighted sum of D between rising transitions
// ------------------------------------------------------------
module decision_average (
    input  logic               clk,
    input  logic               rst,
    input  logic               d,
    input  logic               start,
    input  logic [3:0]         weight,
    input  logic [10:0]        minimum,
    output logic               done,
    output logic               timeout,
    output logic signed [15:0] sum,
    output logic [10:0]        cycles
);

    // Windows run from one rising transition of D to another, where the
    // phase lies within one step plus the drift of zero, so the phase left
    // over at either end is at most K_FB plus the drift.
    localparam int QUIET_LIMIT = 64;

    logic       d_last;
    logic       busy;
    logic       running;
    logic [6:0] quiet;
    logic       rising;
    logic signed [15:0] term;

    assign rising = d && !d_last;
    assign term   = d ? $signed({12'd0, weight}) : -$signed({12'd0, weight});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            d_last  <= 1'b0;
            busy    <= 1'b0;
            running <= 1'b0;
            done    <= 1'b0;
            timeout <= 1'b0;
            sum     <= '0;
            cycles  <= '0;
            quiet   <= '0;
        end else begin
            d_last <= d;
            done   <= 1'b0;
            if (start) begin
                busy    <= 1'b1;
                running <= 1'b0;
                timeout <= 1'b0;
                sum     <= '0;
                cycles  <= '0;
                quiet   <= '0;
            end else if (busy) begin
                if (rising && (!running || cycles >= minimum)) begin
                    if (running) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        running <= 1'b1;
                        sum     <= term;
                        cycles  <= 11'd1;
                    end
                    quiet <= '0;
                end else begin
                    if (running) begin
                        sum    <= sum + term;
                        cycles <= cycles + 11'd1;
                    end
                    if (rising)
                        quiet <= '0;
                    else if (quiet == 7'(QUIET_LIMIT - 1)) begin
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        timeout <= 1'b1;
                    end else
                        quiet <= quiet + 7'd1;
                end
            end
        end
    end

endmodule
