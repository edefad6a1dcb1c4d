// -----------------------------------------------------------------------------
// host.v: register bus driven from host_script.txt
// -----------------------------------------------------------------------------
`timescale 1fs/1fs

module host #(
    parameter SCRIPT = "host_script.txt",
    parameter integer LINES = 4096
) (
    input  wire        ck_ref,
    input  wire        rst,
    input  wire [15:0] bus_rdata,
    output reg  [4:0]  bus_addr,
    output reg  [15:0] bus_wdata,
    output reg         bus_write
);
    localparam [4:0] STATUS = 5'h10;
    localparam [1:0] IDLE   = 2'd0;
    localparam [1:0] POLL   = 2'd1;
    localparam [1:0] READ   = 2'd2;
    localparam [1:0] WRITE  = 2'd3;

    reg [31:0] when  [0:LINES-1];
    reg        write [0:LINES-1];
    reg [4:0]  where [0:LINES-1];
    reg [15:0] what  [0:LINES-1];
    integer    total;
    integer    next;
    integer    cycle;

`ifdef VERILATOR
    // The d_cosim shim frees the Verilated context after setup, and $fopen
    // keeps its files there, so ngspice crashes on the first $fopen. In a
    // Verilated build the script is turned into hex records by awk and read
    // with $readmemh, which opens its file directly. An error record carries
    // the bad line's number, and awk prints the line itself.
    localparam [31:0] BAD_LINE = 32'hffffffff;
    localparam [31:0] LAST     = 32'hfffffffe;

    reg [31:0] records [0:4*LINES-1];

    initial begin : read_script
        string  command;
        integer status, k;
        total   = 0;
        command = {"awk '",
            "function hex(s,  i, c, v) { v = 0; s = tolower(s); if (length(s) > 8) return -1; ",
            "for (i = 1; i <= length(s); i++) { c = index(\"0123456789abcdef\", substr(s, i, 1)); ",
            "if (c == 0) return -1; v = v * 16 + c - 1 } return v } ",
            "{ line = $0; sub(/#.*/, \"\"); if (NF == 0) next; k = $2; v = 0; a = hex($3); ",
            "bad = NF < 3 || NF > 4 || $1 !~ /^[0-9]+$/ || length($1) > 8 || a < 0 || a > 31 ",
            "|| (n > 0 && $1 + 0 <= last); ",
            "if (!bad && (k == \"W\" || k == \"w\") && NF == 4) { v = hex($4); bad = v < 0 || v > 65535 } ",
            "else if (!(k == \"R\" || k == \"r\") || NF != 3) bad = 1; ",
            "if (bad) { print \"host: bad script line \" NR \": \" line > \"/dev/stderr\"; ",
            "printf \"ffffffff ffffffff %x 0\\n\", NR; exit } ",
            "printf \"%x %x %x %x\\n\", $1, (k == \"W\" || k == \"w\"), a, v; last = $1 + 0; n++ }' ",
            SCRIPT, " > host_script.mem"};
        status = $system(command);
        if (status != 0)
            $fatal(1, "host: bad script line 0: cannot read %s", SCRIPT);
        for (k = 0; k < 4 * LINES; k = k + 1)
            records[k] = LAST;
        $readmemh("host_script.mem", records);
        for (k = 0; k < LINES && records[4 * k] != LAST; k = k + 1) begin
            if (records[4 * k] == BAD_LINE)
                $fatal(1, "host: bad script line %0d", records[4 * k + 2]);
            when[k]  = records[4 * k];
            write[k] = records[4 * k + 1][0];
            where[k] = records[4 * k + 2][4:0];
            what[k]  = records[4 * k + 3][15:0];
            total    = k + 1;
        end
    end
`else
    // ---------------------------------------------------------------------------
    // script parsing, line by line
    // ---------------------------------------------------------------------------
    function automatic integer digit(input byte c, input integer radix);
        if (c >= "0" && c <= "9")
            digit = integer'(c) - integer'("0");
        else if (radix == 16 && c >= "a" && c <= "f")
            digit = integer'(c) - integer'("a") + 10;
        else if (radix == 16 && c >= "A" && c <= "F")
            digit = integer'(c) - integer'("A") + 10;
        else
            digit = -1;
    endfunction

    // a number of at most eight digits; -1 if the token is not one
    function automatic longint number(input string token, input integer radix);
        integer i, value;
        longint total_value;
        total_value = 0;
        if (token.len() == 0 || token.len() > 8)
            return -1;
        for (i = 0; i < token.len(); i = i + 1) begin
            value = digit(token[i], radix);
            if (value < 0)
                return -1;
            total_value = total_value * radix + longint'(value);
        end
        return total_value;
    endfunction

    // space, tab, carriage return and line feed, by code: Icarus reads "\r" as r
    function automatic bit blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
    endfunction

    task automatic reject(input integer line_number, input string line);
        $display("host: bad script line %0d: %s", line_number, line);
        $fatal(1, "host: bad script line %0d", line_number);
    endtask

    task automatic parse(input integer line_number, input string text);
        string  tokens [0:4];
        string  line;
        integer count, i, start;
        longint stamp, address, data;
        line  = text;
        count = 0;
        start = -1;
        for (i = 0; i <= line.len(); i = i + 1) begin
            if (i < line.len() && line[i] == "#")
                break;
            if (i < line.len() && !blank(line[i])) begin
                if (start < 0)
                    start = i;
            end else if (start >= 0) begin
                if (count < 5)
                    tokens[count] = line.substr(start, i - 1);
                count = count + 1;
                start = -1;
            end
        end
        if (start >= 0) begin
            if (count < 5)
                tokens[count] = line.substr(start, i - 1);
            count = count + 1;
        end
        if (count == 0)
            return;

        if (count < 3 || count > 4 || total >= LINES)
            reject(line_number, line);
        stamp   = number(tokens[0], 10);
        address = number(tokens[2], 16);
        if (stamp < 0 || address < 0 || address > 31)
            reject(line_number, line);
        if (total > 0 && stamp <= longint'(when[total - 1]))
            reject(line_number, line);
        if ((tokens[1] == "W" || tokens[1] == "w") && count == 4) begin
            data = number(tokens[3], 16);
            if (data < 0 || data > 65535)
                reject(line_number, line);
            write[total] = 1'b1;
            what[total]  = data[15:0];
        end else if ((tokens[1] == "R" || tokens[1] == "r") && count == 3) begin
            write[total] = 1'b0;
            what[total]  = 16'd0;
        end else begin
            reject(line_number, line);
        end
        when[total]  = stamp[31:0];
        where[total] = address[4:0];
        total = total + 1;
    endtask

    initial begin : read_script
        integer file, line_number, status;
        string  text;
        total = 0;
        file = $fopen(SCRIPT, "r");
        if (file == 0)
            $fatal(1, "host: bad script line 0: cannot open %s", SCRIPT);
        line_number = 0;
        while (!$feof(file)) begin
            text = "";
            status = $fgets(text, file);
            if (status != 0) begin
                line_number = line_number + 1;
                parse(line_number, text);
            end
        end
        $fclose(file);
    end
`endif

    // ---------------------------------------------------------------------------
    // bus cycles
    // ---------------------------------------------------------------------------
    // The same two-flop release as the logic, so cycle 0 is the first cycle
    // in which the logic takes a write. Read data belongs to the address
    // driven two edges earlier. The bus moves 100 ps after the edge, which
    // also gives a Verilated library the timing that d_cosim needs to pass
    // its time on to $time.
    localparam integer HOLD_FS = 100000;

    reg        first;
    reg        ready;
    reg [1:0]  stage_kind [0:1];
    reg [4:0]  stage_addr [0:1];
    reg        status_seen;
    reg [15:0] status_last;

    initial begin
        first         = 1'b0;
        ready         = 1'b0;
        bus_addr      = STATUS;
        bus_wdata     = 16'd0;
        bus_write     = 1'b0;
        next          = 0;
        cycle         = 0;
        status_seen   = 1'b0;
        status_last   = 16'd0;
        stage_kind[0] = IDLE;
        stage_kind[1] = IDLE;
        stage_addr[0] = STATUS;
        stage_addr[1] = STATUS;
    end

    always @(posedge ck_ref or posedge rst) begin
        if (rst) begin
            first <= 1'b0;
            ready <= 1'b0;
        end else begin
            first <= 1'b1;
            ready <= first;
        end
    end

    always @(posedge ck_ref) begin
        if (!ready) begin
            bus_addr  <= #(HOLD_FS) STATUS;
            bus_write <= #(HOLD_FS) 1'b0;
        end else begin
            if (stage_kind[1] == POLL && (!status_seen || bus_rdata != status_last)) begin
                $display("host %0d status %04h", $time, bus_rdata);
                status_seen <= 1'b1;
                status_last <= bus_rdata;
            end else if (stage_kind[1] == READ) begin
                $display("host %0d read %02h %04h", $time, stage_addr[1], bus_rdata);
            end
            stage_kind[1] <= stage_kind[0];
            stage_addr[1] <= stage_addr[0];

            if (next < total && when[next] == cycle) begin
                bus_addr      <= #(HOLD_FS) where[next];
                bus_wdata     <= #(HOLD_FS) what[next];
                bus_write     <= #(HOLD_FS) write[next];
                stage_kind[0] <= write[next] ? WRITE : READ;
                stage_addr[0] <= where[next];
                next          <= next + 1;
            end else begin
                bus_addr      <= #(HOLD_FS) STATUS;
                bus_write     <= #(HOLD_FS) 1'b0;
                stage_kind[0] <= POLL;
                stage_addr[0] <= STATUS;
            end
            cycle <= cycle + 1;
        end
    end
endmodule
