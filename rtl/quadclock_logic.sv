// ------------------------------------------------------------
// quadclock_logic.sv: loop logic top, CK_REF and CK_DIV domains
// ------------------------------------------------------------
module quadclock_logic (
    input  logic        ck_ref,
    input  logic        ck_div,
    input  logic        rst,
    input  logic        d,
    input  logic [4:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_write,
    output logic [15:0] bus_rdata,
    output logic [4:0]  modulus,
    output logic [5:0]  code,
    output logic [14:0] therm,
    output logic [5:0]  binary,
    output logic [3:0]  band,
    output logic        bias_en,
    output logic        ring_en,
    /* verilator lint_off SYNCASYNCNET */
    output logic        div_rst,
    /* verilator lint_on SYNCASYNCNET */
    output logic        out_en,
    output logic        oe,
    output logic        buffer_hold,
    output logic        lock
);

    logic rst_ref;
    logic rst_div;

    reset_synchroniser ref_reset (.clk (ck_ref), .rst (rst), .rst_sync (rst_ref));
    reset_synchroniser div_reset (.clk (ck_div), .rst (rst), .rst_sync (rst_div));

    // ------------------------------------------------------------
    // CK_REF: registers and sequencer
    // ------------------------------------------------------------
    logic [4:0]  command;
    logic        ratio_apply;
    logic [24:0] ratio;
    logic        settings_written;
    logic [9:0]  search;
    logic [4:0]  override;
    logic [3:0]  band_set;
    logic [15:0] fine_set;
    logic [1:0]  gear_set;
    logic [11:0] norm_set;
    logic [5:0]  phase_set;
    logic [15:0] error_set;
    logic [7:0]  window;
    logic [8:0]  status;
    logic [15:0] kdco;
    logic [15:0] count;

    logic        send;
    logic [1:0]  send_op;
    logic        send_open;
    logic        send_force;
    logic [15:0] send_forced;
    logic        send_hold;
    logic        send_freeze;
    logic [1:0]  send_gear;
    logic [11:0] send_norm;
    logic signed [3:0] send_offset;
    logic [24:0] send_ratio;
    logic [15:0] send_value;
    logic [15:0] send_error;
    logic [5:0]  send_phase;
    logic        send_wake;
    logic        send_keep;
    logic        send_relock;
    logic        link_busy;

    logic        lock_synced;
    logic        d_synced;
    logic        oe_synced;
    logic [9:0]  fine_read;
    logic [15:0] integral_read;
    logic [1:0]  gear_read;
    logic [5:0]  phase_read;
    logic [15:0] error_read;
    logic        railed_read;
    logic        range_read;
    logic        running_read;
    logic        fresh;

    logic        count_start;
    logic        count_busy;
    logic        count_done;
    logic        alive;
    logic        lock_ref;
    logic        lock_div;

    /* verilator lint_off UNUSEDSIGNAL */
    logic        unused_read;
    assign unused_read = running_read ^ count_busy;
    /* verilator lint_on UNUSEDSIGNAL */

    registers bus (
        .clk              (ck_ref),
        .rst              (rst_ref),
        .bus_addr         (bus_addr),
        .bus_wdata        (bus_wdata),
        .bus_write        (bus_write),
        .bus_rdata        (bus_rdata),
        .command          (command),
        .ratio_apply      (ratio_apply),
        .ratio            (ratio),
        .settings_written (settings_written),
        .search           (search),
        .override         (override),
        .band_set         (band_set),
        .fine_set         (fine_set),
        .gear_set         (gear_set),
        .norm_set         (norm_set),
        .phase_set        (phase_set),
        .error_set        (error_set),
        .window           (window),
        .status           (status),
        .band             (band),
        .fine             (fine_read),
        .kdco             (kdco),
        .norm             (send_norm),
        .count            (count),
        .gear             (gear_read),
        .phase            (phase_read),
        .error            (error_read),
        .fine_full        (integral_read));

    sequencer control (
        .clk              (ck_ref),
        .rst              (rst_ref),
        .command          (command),
        .ratio_apply      (ratio_apply),
        .ratio            (ratio),
        .settings_written (settings_written),
        .search           (search),
        .override         (override),
        .band_set         (band_set),
        .fine_set         (fine_set),
        .gear_set         (gear_set),
        .norm_set         (norm_set),
        .phase_set        (phase_set),
        .error_set        (error_set),
        .send             (send),
        .op               (send_op),
        .open             (send_open),
        .force_fine       (send_force),
        .forced           (send_forced),
        .hold             (send_hold),
        .freeze           (send_freeze),
        .gear             (send_gear),
        .norm             (send_norm),
        .offset           (send_offset),
        .ratio_sent       (send_ratio),
        .value            (send_value),
        .error            (send_error),
        .phase            (send_phase),
        .wake             (send_wake),
        .keep             (send_keep),
        .relock           (send_relock),
        .busy             (link_busy),
        .lock_synced      (lock_synced),
        .d_synced         (d_synced),
        .oe_synced        (oe_synced),
        .fine             (fine_read),
        .integral         (integral_read),
        .railed           (railed_read),
        .range_seen       (range_read),
        .fresh            (fresh),
        .count_start      (count_start),
        .count_done       (count_done),
        .count            (count),
        .alive            (alive),
        .band             (band),
        .bias_en          (bias_en),
        .ring_en          (ring_en),
        .div_rst          (div_rst),
        .out_en           (out_en),
        .buffer_hold      (buffer_hold),
        .lock             (lock_ref),
        .status           (status),
        .kdco             (kdco));

    // ------------------------------------------------------------
    // crossings
    // ------------------------------------------------------------
    logic              command_request;
    logic [1:0]        command_op;
    logic              command_open;
    logic              command_force;
    logic [15:0]       command_forced;
    logic              command_hold;
    logic              command_freeze;
    logic [1:0]        command_gear;
    logic [11:0]       command_norm;
    logic signed [3:0] command_offset;
    logic [7:0]        command_window;
    logic [24:0]       command_ratio;
    logic [15:0]       command_value;
    logic [15:0]       command_error;
    logic [5:0]        command_phase;
    logic              command_wake;
    logic              command_keep;
    logic              command_relock;
    logic              command_acknowledge;

    logic              snapshot_request;
    logic              snapshot_acknowledge;
    logic [9:0]        snapshot_fine;
    logic [15:0]       snapshot_integral;
    logic [1:0]        snapshot_gear;
    logic [5:0]        snapshot_phase;
    logic [15:0]       snapshot_error;
    logic              snapshot_railed;
    logic              snapshot_range;
    logic              snapshot_running;

    ref_link link (
        .clk                  (ck_ref),
        .rst                  (rst_ref),
        .send                 (send),
        .op                   (send_op),
        .open                 (send_open),
        .force_fine           (send_force),
        .forced               (send_forced),
        .hold                 (send_hold),
        .freeze               (send_freeze),
        .gear                 (send_gear),
        .norm                 (send_norm),
        .offset               (send_offset),
        .window               (window),
        .ratio                (send_ratio),
        .value                (send_value),
        .error                (send_error),
        .phase                (send_phase),
        .wake                 (send_wake),
        .keep                 (send_keep),
        .relock               (send_relock),
        .busy                 (link_busy),
        .command_request      (command_request),
        .command_op           (command_op),
        .command_open         (command_open),
        .command_force        (command_force),
        .command_forced       (command_forced),
        .command_hold         (command_hold),
        .command_freeze       (command_freeze),
        .command_gear         (command_gear),
        .command_norm         (command_norm),
        .command_offset       (command_offset),
        .command_window       (command_window),
        .command_ratio        (command_ratio),
        .command_value        (command_value),
        .command_error        (command_error),
        .command_phase        (command_phase),
        .command_wake         (command_wake),
        .command_keep         (command_keep),
        .command_relock       (command_relock),
        .command_acknowledge  (command_acknowledge),
        .snapshot_request     (snapshot_request),
        .snapshot_acknowledge (snapshot_acknowledge),
        .snapshot_fine        (snapshot_fine),
        .snapshot_integral    (snapshot_integral),
        .snapshot_gear        (snapshot_gear),
        .snapshot_phase       (snapshot_phase),
        .snapshot_error       (snapshot_error),
        .snapshot_railed      (snapshot_railed),
        .snapshot_range       (snapshot_range),
        .snapshot_running     (snapshot_running),
        .fine                 (fine_read),
        .integral             (integral_read),
        .gear_in_use          (gear_read),
        .phase_in_use         (phase_read),
        .error_in_use         (error_read),
        .railed               (railed_read),
        .range_seen           (range_read),
        .running              (running_read),
        .fresh                (fresh),
        .lock_div             (lock_div),
        .d                    (d),
        .lock_synced          (lock_synced),
        .d_synced             (d_synced));

    // ------------------------------------------------------------
    // output gate, retimed on CK_DIV
    // ------------------------------------------------------------
    // oe changes only on a CK_DIV edge, at a fixed phase of the ring, so each
    // output buffer's latch takes it while its first stage is low. The held
    // divider clears it asynchronously, which is safe because the sequencer
    // raises div_rst only after oe_synced has shown oe low, with out_en low
    // since, so the clear never changes oe. The one exception is a command
    // link lost for 64 cycles on SLEEP, which means CK_DIV has stopped. The
    // same wait stands before the ring stops.
    logic gate_clear;

    assign gate_clear = rst_div || div_rst;

    synchroniser gate_retime (
        .clk    (ck_div),
        .rst    (gate_clear),
        .source (out_en),
        .synced (oe));

    synchroniser gate_return (
        .clk    (ck_ref),
        .rst    (rst_ref),
        .source (oe),
        .synced (oe_synced));

    freq_counter counter (
        .ck_div  (ck_div),
        .rst_div (rst_div),
        .ck_ref  (ck_ref),
        .rst_ref (rst_ref),
        .start   (count_start),
        .busy    (count_busy),
        .done    (count_done),
        .count   (count),
        .alive   (alive));

    // ------------------------------------------------------------
    // CK_DIV: accumulator, filter, DAC codes and gears
    // ------------------------------------------------------------
    logic               fdc_open;
    logic               fdc_load;
    logic               fdc_hold;
    logic [5:0]         step;
    logic [4:0]         n_int;
    logic [19:0]        n_frac;
    logic [5:0]         phase_preset;
    logic               range_error;
    logic [11:0]        norm;
    logic               filter_hold;
    logic               load_integral;
    logic [15:0]        preset_fine;
    logic               load_error;
    logic [15:0]        preset_error;
    logic               correct;
    logic [15:0]        correction;
    logic [15:0]        filter_fine;
    logic signed [15:0] error;
    logic [15:0]        integral;
    logic [15:0]        dco_fine;
    logic signed [3:0]  offset;
    logic [9:0]         dco_code;
    logic [9:0]         code_in_use;
    logic               gear_run;
    logic               gear_load;
    logic               gear_raise;
    logic               gear_freeze;
    logic [1:0]         gear_value;
    logic               gear_clear;
    logic [7:0]         window_div;
    logic [1:0]         gear;
    logic               railed;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [9:0] unused_code;
    assign unused_code = dco_code;
    /* verilator lint_on UNUSEDSIGNAL */

    loop_control loop (
        .clk                  (ck_div),
        .rst                  (rst_div),
        .div_rst              (div_rst),
        .command_request      (command_request),
        .command_op           (command_op),
        .command_open         (command_open),
        .command_force        (command_force),
        .command_forced       (command_forced),
        .command_hold         (command_hold),
        .command_freeze       (command_freeze),
        .command_gear         (command_gear),
        .command_norm         (command_norm),
        .command_offset       (command_offset),
        .command_window       (command_window),
        .command_ratio        (command_ratio),
        .command_value        (command_value),
        .command_error        (command_error),
        .command_phase        (command_phase),
        .command_wake         (command_wake),
        .command_keep         (command_keep),
        .command_relock       (command_relock),
        .command_acknowledge  (command_acknowledge),
        .gear                 (gear),
        .filter_fine          (filter_fine),
        .integral             (integral),
        .error                (error),
        .code                 (code),
        .code_in_use          (code_in_use),
        .range_error          (range_error),
        .railed               (railed),
        .fdc_open             (fdc_open),
        .fdc_load             (fdc_load),
        .fdc_hold             (fdc_hold),
        .step                 (step),
        .n_int                (n_int),
        .n_frac               (n_frac),
        .phase_preset         (phase_preset),
        .norm                 (norm),
        .filter_hold          (filter_hold),
        .load_integral        (load_integral),
        .preset_fine          (preset_fine),
        .load_error           (load_error),
        .preset_error         (preset_error),
        .correct              (correct),
        .correction           (correction),
        .dco_fine             (dco_fine),
        .offset               (offset),
        .gear_run             (gear_run),
        .gear_load            (gear_load),
        .gear_raise           (gear_raise),
        .gear_freeze          (gear_freeze),
        .gear_value           (gear_value),
        .gear_clear           (gear_clear),
        .window               (window_div),
        .snapshot_request     (snapshot_request),
        .snapshot_acknowledge (snapshot_acknowledge),
        .snapshot_fine        (snapshot_fine),
        .snapshot_integral    (snapshot_integral),
        .snapshot_gear        (snapshot_gear),
        .snapshot_phase       (snapshot_phase),
        .snapshot_error       (snapshot_error),
        .snapshot_railed      (snapshot_railed),
        .snapshot_range       (snapshot_range),
        .snapshot_running     (snapshot_running));

    fdc phase_path (
        .clk          (ck_div),
        .rst          (rst_div),
        .d            (d),
        .step         (step),
        .open         (fdc_open),
        .load         (fdc_load),
        .hold         (fdc_hold),
        .n_int        (n_int),
        .n_frac       (n_frac),
        .phase_preset (phase_preset),
        .modulus      (modulus),
        .code         (code),
        .range_error  (range_error));

    loop_filter filter (
        .clk           (ck_div),
        .rst           (rst_div),
        .d             (d),
        .gear          (gear),
        .norm          (norm),
        .hold          (filter_hold),
        .load_integral (load_integral),
        .preset_fine   (preset_fine),
        .load_error    (load_error),
        .preset_error  (preset_error),
        .correct       (correct),
        .correction    (correction),
        .fine          (filter_fine),
        .error         (error),
        .integral      (integral));

    dco_control dco (
        .clk         (ck_div),
        .rst         (rst_div),
        .restart     (fdc_load),
        .advance     (!fdc_hold),
        .fine        (dco_fine),
        .offset      (offset),
        .code        (dco_code),
        .code_in_use (code_in_use),
        .therm       (therm),
        .binary      (binary));

    gear_control gears (
        .clk      (ck_div),
        .rst      (rst_div),
        .d        (d),
        .run      (gear_run),
        .error    (error),
        .fine_int (filter_fine[15:6]),
        .window   (window_div),
        .load     (gear_load),
        .raise    (gear_raise),
        .freeze   (gear_freeze),
        .value    (gear_value),
        .clear    (gear_clear),
        .gear     (gear),
        .lock     (lock_div),
        .railed   (railed));

    // loss of lock shows at once, even with the reference stopped
    assign lock = lock_ref && lock_div;

endmodule
