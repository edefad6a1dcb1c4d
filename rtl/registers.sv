// ------------------------------------------------------------
// registers.sv: register bus on CK_REF
// ------------------------------------------------------------
module registers (
    input  logic        clk,
    input  logic        rst,

    input  logic [4:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_write,
    output logic [15:0] bus_rdata,

    output logic [4:0]  command,
    output logic        ratio_apply,
    output logic [24:0] ratio,
    output logic        settings_written,
    output logic [9:0]  search,
    output logic [4:0]  override,
    output logic [3:0]  band_set,
    output logic [15:0] fine_set,
    output logic [1:0]  gear_set,
    output logic [11:0] norm_set,
    output logic [5:0]  phase_set,
    output logic [15:0] error_set,
    output logic [7:0]  window,

    input  logic [8:0]  status,
    input  logic [3:0]  band,
    input  logic [9:0]  fine,
    input  logic [15:0] kdco,
    input  logic [11:0] norm,
    input  logic [15:0] count,
    input  logic [1:0]  gear,
    input  logic [5:0]  phase,
    input  logic [15:0] error,
    input  logic [15:0] fine_full
);

    // ------------------------------------------------------------
    // addresses
    // ------------------------------------------------------------
    localparam logic [4:0] CMD       = 5'h00;
    localparam logic [4:0] N_INT     = 5'h01;
    localparam logic [4:0] N_FRAC_LO = 5'h02;
    localparam logic [4:0] N_FRAC_HI = 5'h03;
    localparam logic [4:0] SEARCH    = 5'h04;
    localparam logic [4:0] OVERRIDE  = 5'h05;
    localparam logic [4:0] BAND_SET  = 5'h06;
    localparam logic [4:0] FINE_SET  = 5'h07;
    localparam logic [4:0] GEAR_SET  = 5'h08;
    localparam logic [4:0] NORM_SET  = 5'h09;
    localparam logic [4:0] PHASE_SET = 5'h0A;
    localparam logic [4:0] ERROR_SET = 5'h0B;
    localparam logic [4:0] WINDOW    = 5'h0C;
    localparam logic [4:0] STATUS    = 5'h10;
    localparam logic [4:0] BAND      = 5'h11;
    localparam logic [4:0] FINE      = 5'h12;
    localparam logic [4:0] KDCO      = 5'h13;
    localparam logic [4:0] NORM      = 5'h14;
    localparam logic [4:0] COUNT     = 5'h15;
    localparam logic [4:0] GEAR      = 5'h16;
    localparam logic [4:0] PHASE     = 5'h17;
    localparam logic [4:0] ERROR     = 5'h18;
    localparam logic [4:0] FINE_FULL = 5'h19;

    logic [4:0]  n_int;
    logic [15:0] frac_low;
    logic [3:0]  frac_high;

    // ------------------------------------------------------------
    // writes
    // ------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            command          <= '0;
            ratio_apply      <= 1'b0;
            ratio            <= {5'd16, 20'd0};
            settings_written <= 1'b0;
            n_int            <= 5'd16;
            frac_low         <= '0;
            frac_high        <= '0;
            search           <= 10'd171;
            override         <= '0;
            band_set         <= 4'd8;
            fine_set         <= 16'h8000;
            gear_set         <= 2'd3;
            norm_set         <= 12'd256;
            phase_set        <= '0;
            error_set        <= '0;
            window           <= 8'd8;
        end else begin
            command          <= '0;
            ratio_apply      <= 1'b0;
            settings_written <= 1'b0;
            if (bus_write) begin
                case (bus_addr)
                    CMD:       command   <= bus_wdata[4:0];
                    N_INT:     n_int     <= bus_wdata[4:0];
                    N_FRAC_LO: frac_low  <= bus_wdata;
                    N_FRAC_HI: begin
                        frac_high   <= bus_wdata[3:0];
                        ratio       <= {n_int, bus_wdata[3:0], frac_low};
                        ratio_apply <= 1'b1;
                    end
                    SEARCH:    search    <= bus_wdata[9:0];
                    OVERRIDE:  override  <= bus_wdata[4:0];
                    BAND_SET:  band_set  <= bus_wdata[3:0];
                    FINE_SET:  fine_set  <= bus_wdata;
                    GEAR_SET:  gear_set  <= bus_wdata[1:0];
                    NORM_SET:  norm_set  <= bus_wdata[11:0];
                    PHASE_SET: phase_set <= bus_wdata[5:0];
                    ERROR_SET: error_set <= bus_wdata;
                    WINDOW:    window    <= bus_wdata[7:0];
                    default:   ;
                endcase
                if (bus_addr == OVERRIDE || bus_addr == BAND_SET || bus_addr == FINE_SET
                        || bus_addr == GEAR_SET || bus_addr == NORM_SET || bus_addr == WINDOW)
                    settings_written <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------
    // reads, registered
    // ------------------------------------------------------------
    logic [15:0] read_value;

    always_comb begin
        case (bus_addr)
            N_INT:     read_value = {11'd0, n_int};
            N_FRAC_LO: read_value = frac_low;
            N_FRAC_HI: read_value = {12'd0, frac_high};
            SEARCH:    read_value = {6'd0, search};
            OVERRIDE:  read_value = {11'd0, override};
            BAND_SET:  read_value = {12'd0, band_set};
            FINE_SET:  read_value = fine_set;
            GEAR_SET:  read_value = {14'd0, gear_set};
            NORM_SET:  read_value = {4'd0, norm_set};
            PHASE_SET: read_value = {10'd0, phase_set};
            ERROR_SET: read_value = error_set;
            WINDOW:    read_value = {8'd0, window};
            STATUS:    read_value = {7'd0, status};
            BAND:      read_value = {12'd0, band};
            FINE:      read_value = {6'd0, fine};
            KDCO:      read_value = kdco;
            NORM:      read_value = {4'd0, norm};
            COUNT:     read_value = count;
            GEAR:      read_value = {14'd0, gear};
            PHASE:     read_value = {10'd0, phase};
            ERROR:     read_value = error;
            FINE_FULL: read_value = fine_full;
            default:   read_value = '0;
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            bus_rdata <= '0;
        else
            bus_rdata <= read_value;
    end

endmodule
