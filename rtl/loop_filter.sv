// ------------------------------------------------------------
// loop_filter.sv: phase error, proportional-integral fine code
// ------------------------------------------------------------
module loop_filter (
    input  logic               clk,
    input  logic               rst,
    input  logic               d,
    input  logic [1:0]         gear,
    input  logic [11:0]        norm,
    input  logic               hold,
    input  logic               load_integral,
    input  logic [15:0]        preset_fine,
    input  logic               load_error,
    input  logic signed [15:0] preset_error,
    input  logic               correct,
    input  logic signed [15:0] correction,
    output logic [15:0]        fine,
    output logic signed [15:0] error,
    output logic [15:0]        integral
);

    // ------------------------------------------------------------
    // gains
    // ------------------------------------------------------------
    // integ counts 2^-16 fine LSB (10 integer bits, 16 fraction bits). With
    // norm in Q4.8 the integral step K_I norm e = 2^-8 (norm/256) e LSB is
    // exactly norm*e in these units, and the proportional term
    // K_P norm e = (148/256)(norm/256) e LSB is 148*norm*e.
    localparam int unsigned K_P_NUM      = 148;
    localparam int          INTEG_MAX    = (1 << 26) - 1;
    localparam logic [25:0] INTEG_PRESET = {16'h8000, 10'b0};

    logic [25:0] integ;

    logic signed [13:0] feedback;
    logic signed [16:0] error_sum;
    logic signed [15:0] error_next;
    logic signed [37:0] integ_sum;
    logic [25:0]        integ_next;
    logic [19:0]        kp_norm;
    logic signed [37:0] error_wide;
    logic signed [37:0] fine_sum;
    logic signed [27:0] fine_whole;
    logic [15:0]        fine_next;

    function automatic logic [25:0] clamp_integ(input logic signed [37:0] value);
        if (value < 0)
            return '0;
        else if (value > 38'(INTEG_MAX))
            return 26'(INTEG_MAX);
        return value[25:0];
    endfunction

    always_comb begin
        // phase error in steps of T/64
        feedback = 14'sd1 <<< gear;
        if (!d)
            feedback = -feedback;
        error_sum = $signed({error[15], error}) + 17'(feedback);
        if (error_sum > 17'sd32767)
            error_next = 16'sh7fff;
        else if (error_sum < -17'sd32767)
            error_next = -16'sh7fff;
        else
            error_next = error_sum[15:0];

        integ_sum = '0;
        if (hold || load_error)
            error_next = load_error ? preset_error : error;
        if (load_integral) begin
            integ_next = {preset_fine, 10'b0};
        end else if (correct) begin
            integ_sum  = $signed({12'b0, integ}) + $signed({{12{correction[15]}}, correction, 10'b0});
            integ_next = clamp_integ(integ_sum);
        end else if (hold || load_error) begin
            integ_next = integ;
        end else begin
            error_wide = 38'(error_next);
            integ_sum  = $signed({12'b0, integ}) - error_wide * $signed({26'b0, norm});
            integ_next = clamp_integ(integ_sum);
        end

        // fine code with 6 fraction bits, saturating at both ends
        kp_norm    = 20'(K_P_NUM) * {8'b0, norm};
        error_wide = 38'(error_next);
        fine_sum   = $signed({12'b0, integ_next}) - error_wide * $signed({18'b0, kp_norm});
        fine_whole = 28'(fine_sum >>> 10);
        if (fine_whole < 0)
            fine_next = '0;
        else if (fine_whole > 28'sd65535)
            fine_next = 16'hffff;
        else
            fine_next = fine_whole[15:0];
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            error <= '0;
            integ <= INTEG_PRESET;
            fine  <= 16'h8000;
        end else begin
            error <= error_next;
            integ <= integ_next;
            fine  <= fine_next;
        end
    end

    assign integral = integ[25:10];

endmodule
