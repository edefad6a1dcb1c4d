// ------------------------------------------------------------
// freq_counter.sv: divider pulses over 128 REF cycles, Gray-coded
// ------------------------------------------------------------
module freq_counter (
    input  logic        ck_div,
    input  logic        rst_div,
    input  logic        ck_ref,
    input  logic        rst_ref,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [15:0] count,
    output logic        alive
);

    localparam int WIDTH      = 10;
    localparam int WINDOW     = 128;
    localparam int QUIET_LIMIT = 15;

    // ------------------------------------------------------------
    // Gray counter on CK_DIV
    // ------------------------------------------------------------
    logic [WIDTH-1:0] binary_div;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray_div;

    assign binary_next = binary_div + 1'b1;

    always_ff @(posedge ck_div or posedge rst_div) begin
        if (rst_div) begin
            binary_div <= '0;
            gray_div   <= '0;
        end else begin
            binary_div <= binary_next;
            gray_div   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ------------------------------------------------------------
    // sampled on CK_REF
    // ------------------------------------------------------------
    logic [WIDTH-1:0] gray_ref;
    logic [WIDTH-1:0] gray_last;
    logic [WIDTH-1:0] binary_ref;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] difference;
    logic [7:0]       elapsed;
    logic [3:0]       quiet;

    synchroniser #(.WIDTH(WIDTH)) gray_sync (
        .clk (ck_ref), .rst (rst_ref), .source (gray_div), .synced (gray_ref));

    always_comb begin
        binary_ref[WIDTH-1] = gray_ref[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary_ref[i] = binary_ref[i + 1] ^ gray_ref[i];
    end

    assign difference = binary_ref - first;

    always_ff @(posedge ck_ref or posedge rst_ref) begin
        if (rst_ref) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
            first     <= '0;
            elapsed   <= '0;
            gray_last <= '0;
            quiet     <= 4'(QUIET_LIMIT);
        end else begin
            done <= 1'b0;
            if (start) begin
                busy    <= 1'b1;
                first   <= binary_ref;
                elapsed <= '0;
            end else if (busy) begin
                elapsed <= elapsed + 8'd1;
                if (elapsed == 8'(WINDOW - 1)) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= 16'(difference);
                end
            end

            gray_last <= gray_ref;
            if (gray_ref != gray_last)
                quiet <= '0;
            else if (quiet != 4'(QUIET_LIMIT))
                quiet <= quiet + 4'd1;
        end
    end

    // CK_DIV seen within the last 15 REF cycles
    assign alive = (quiet != 4'(QUIET_LIMIT));

endmodule
