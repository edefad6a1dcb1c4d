// ------------------------------------------------------------
// reset_synchroniser.sv: asynchronous assert, synchronous release
// ------------------------------------------------------------
module reset_synchroniser (
    input  logic clk,
    input  logic rst,
    output logic rst_sync
);

    logic first;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            first    <= 1'b1;
            rst_sync <= 1'b1;
        end else begin
            first    <= 1'b0;
            rst_sync <= first;
        end
    end

endmodule
