// ------------------------------------------------------------
// arithmetic.sv: serial multiply, divide and scale on CK_REF
// ------------------------------------------------------------
module arithmetic (
    input  logic               clk,
    input  logic               rst,
    input  logic               start,
    input  logic [2:0]         operation,
    input  logic signed [47:0] operand,
    input  logic [11:0]        multiplier,
    input  logic [23:0]        divisor,
    input  logic [4:0]         amount,
    output logic               busy,
    output logic signed [47:0] result
);

    localparam logic [2:0] LOAD        = 3'd0;
    localparam logic [2:0] MULTIPLY    = 3'd1;
    localparam logic [2:0] TIMES_FIVE  = 3'd2;
    localparam logic [2:0] SHIFT_RIGHT = 3'd3;
    localparam logic [2:0] DIVIDE      = 3'd5;

    logic [2:0]         active;
    logic [3:0]         remaining;
    logic signed [47:0] product;
    logic [11:0]        factor;
    logic [47:0]        numerator;
    logic [47:0]        trial;
    logic [21:0]        quotient;
    logic               negative;

    // ------------------------------------------------------------
    // start of an operation
    // ------------------------------------------------------------
    logic [47:0] magnitude;
    logic [47:0] rounded;
    logic [47:0] ceiling;

    always_comb begin
        magnitude = result[47] ? 48'(-result) : 48'(result);
        rounded   = magnitude + {25'd0, divisor[23:1]};
        ceiling   = {24'd0, divisor} << amount;
    end

    // ------------------------------------------------------------
    // two bits a cycle
    // ------------------------------------------------------------
    logic signed [47:0] product_next;
    logic [47:0]        first_left, second_left;
    logic               first_bit, second_bit;

    always_comb begin
        product_next = (product <<< 2) + (factor[11] ? (result <<< 1) : 48'sd0)
                     + (factor[10] ? result : 48'sd0);
        first_bit    = numerator >= trial;
        first_left   = first_bit ? numerator - trial : numerator;
        second_bit   = first_left >= (trial >> 1);
        second_left  = second_bit ? first_left - (trial >> 1) : first_left;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy      <= 1'b0;
            active    <= LOAD;
            remaining <= '0;
            result    <= '0;
            product   <= '0;
            factor    <= '0;
            numerator <= '0;
            trial     <= '0;
            quotient  <= '0;
            negative  <= 1'b0;
        end else if (start) begin
            active <= operation;
            case (operation)
                LOAD:        result <= operand;
                TIMES_FIVE:  result <= result + (result <<< 2);
                SHIFT_RIGHT: result <= result >>> amount;
                MULTIPLY: begin
                    busy      <= 1'b1;
                    product   <= '0;
                    factor    <= multiplier;
                    remaining <= 4'd5;
                end
                // amount is the number of quotient bits, an even number
                DIVIDE: begin
                    negative <= result[47];
                    if (divisor == '0 || rounded >= ceiling) begin
                        result <= result[47] ? -48'sd1 <<< amount : 48'((49'd1 << amount) - 49'd1);
                    end else begin
                        busy      <= 1'b1;
                        numerator <= rounded;
                        trial     <= {24'd0, divisor} << (amount - 5'd1);
                        quotient  <= '0;
                        remaining <= 4'(amount[4:1] - 4'd1);
                    end
                end
                default: ;
            endcase
        end else if (busy) begin
            if (active == MULTIPLY) begin
                product <= product_next;
                factor  <= factor << 2;
                if (remaining == 4'd0) begin
                    busy   <= 1'b0;
                    result <= product_next;
                end
            end else begin
                numerator <= second_left;
                trial     <= trial >> 2;
                quotient  <= {quotient[19:0], first_bit, second_bit};
                if (remaining == 4'd0) begin
                    busy   <= 1'b0;
                    result <= negative ? -$signed({24'd0, quotient[21:0], first_bit, second_bit})
                                       :  $signed({24'd0, quotient[21:0], first_bit, second_bit});
                end
            end
            remaining <= remaining - 4'd1;
        end
    end

endmodule
