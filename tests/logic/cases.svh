// ------------------------------------------------------------
// cases.svh: cases of the logic bench
// ------------------------------------------------------------
    int  rises = 0;

    always @(posedge lock)
        rises++;

    // ------------------------------------------------------------
    // start-up to lock
    // ------------------------------------------------------------
    task automatic case_startup();
        int  word;
        real expected_khz;
        begin_case("startup_lock");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        check("cold_start_within_20_us", locked && took_us <= 20.0, $sformatf("%.2f us", took_us));
        read(STATUS, status);
        check("status_track", state_of(status) == STATE_TRACK && status[0] && status[7:5] == 3'd0,
              $sformatf("status %h", status));
        check("outputs_gated_until_lock", opens == 1 && lock_first_at > 0.0 && opened_at >= lock_first_at
              && opened_state == STATE_TRACK,
              $sformatf("%0d openings, at %.3f us in state %0d, lock at %.3f us", opens, opened_at / US,
                        opened_state, lock_first_at / US));
        expect_frequency("frequency", word, 100.0);
        drops = 0;
        #(2.0 * US);
        check("holds_lock", drops == 0 && lock, $sformatf("%0d drops", drops));
        read(STATUS, status);
        check("outputs_on_in_track", out_en && oe && status[8] && opens == 1 && closes == 0 && gate_opens == 1,
              $sformatf("out_en %b, oe %b, status %h, %0d openings, %0d closings", out_en, oe, status, opens,
                        closes));
        read(KDCO, value);
        expected_khz = core.kdco(band) / 1.0e3;
        check("kdco_register", real'(value) > expected_khz * 0.97 && real'(value) < expected_khz * 1.03,
              $sformatf("%0d kHz/LSB against %.1f", value, expected_khz));
        end_case();
    endtask

    // ------------------------------------------------------------
    // band search over 2.8 to 4.8 GHz, finer than a band (R4)
    // ------------------------------------------------------------
    task automatic case_band_search(input string corner);
        int  word, band_code, fine_code, search;
        real target, bottom, top, centre, slope;
        bit  bracket;
        begin_case({"band_search_", corner});
        restart(corner);
        search = search_code();
        // the filter is held so the preset code can be read back after the search
        write(OVERRIDE, 16'h0010);
        for (target = 2.8e9; target <= 4.8e9 + 1.0; target += 80.0e6) begin
            word = ratio_word(target / 250.0e6);
            set_ratio(word);
            write(CMD, START);
            wait_state(STATE_ACQUIRE, 8000.0, reached, status);
            // the preset reaches the read-back copy a few cycles after the arming
            #(40.0 * REF_FS);
            read(BAND, value);
            band_code = int'(value);
            read(FINE_FULL, value);
            fine_code = int'(value >> 6) - 8;
            bottom = core.tuning(band_code, 0.0);
            top    = core.tuning(band_code, 1023.0);
            slope  = core.kdco(band_code);
            centre = core.tuning(band_code, real'(fine_code + 8));
            // the band whose search point brackets the target, within a count
            bracket = core.tuning(band_code, real'(search)) <= target + COUNT_HZ
                   && (band_code == 15 || core.tuning(band_code + 1, real'(search)) > target - COUNT_HZ);
            check($sformatf("target_%0d_mhz", int'(target / 1.0e6)),
                  reached && status[5] == 1'b0 && bracket && target - bottom >= 20.0e6
                  && top - target >= 20.0e6 && centre - target <= COUNT_HZ + 8.0 * slope + 1.0e6
                  && target - centre <= COUNT_HZ + 8.0 * slope + 1.0e6,
                  $sformatf("band %0d (%.3f..%.3f GHz) code %0d (%.3f GHz), margins %.0f and %.0f MHz",
                            band_code, bottom / 1e9, top / 1e9, fine_code + 8, centre / 1e9,
                            (target - bottom) / MHZ, (top - target) / MHZ));
        end
        write(OVERRIDE, 16'h0000);
        end_case();
    endtask

    // ------------------------------------------------------------
    // gain trim over K_DCO 0.2 to 1.3 MHz/LSB (L7)
    // ------------------------------------------------------------
    task automatic trim_at(input real kdco_hz, input int target_code, output int measured_khz,
                           output int norm_read, output bit trimmed, output real true_khz);
        int  word;
        real target;
        restart("tt");
        core.kscale = kdco_hz / core.kdco(8);
        target = core.tuning(8, real'(target_code));
        word = ratio_word(target / 250.0e6);
        cold_start(word, trimmed, took_us);
        read(KDCO, value);
        measured_khz = int'(value);
        read(NORM, value);
        norm_read = int'(value);
        read(BAND, value);
        true_khz = core.kdco(int'(value)) / 1.0e3;
    endtask

    task automatic case_gain_trim();
        real slopes [4] = '{0.2e6, 0.4e6, 0.8e6, 1.3e6};
        int  codes  [4] = '{600, 600, 350, 350};
        int  measured, norm_read;
        real true_khz, expected_norm;
        begin_case("gain_trim");
        for (int k = 0; k < 4; k++) begin
            trim_at(slopes[k], codes[k], measured, norm_read, locked, true_khz);
            expected_norm = 102400.0 / true_khz;
            check($sformatf("kdco_%0d_khz", int'(slopes[k] / 1e3)),
                  locked && real'(measured) >= true_khz * 0.97 && real'(measured) <= true_khz * 1.03,
                  $sformatf("measured %0d kHz/LSB against %.1f, lock %b", measured, true_khz, locked));
            check($sformatf("norm_%0d_khz", int'(slopes[k] / 1e3)),
                  real'(norm_read) >= expected_norm * 0.97 - 1.0 && real'(norm_read) <= expected_norm * 1.03 + 1.0,
                  $sformatf("NORM %0d against %.1f", norm_read, expected_norm));
        end
        end_case();
    endtask

    // ------------------------------------------------------------
    // loss of lock: reference stopped
    // ------------------------------------------------------------
    task automatic case_reference_stop();
        int  word;
        real stopped, fell, at_fs;
        begin_case("lock_loss_reference");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(1.0 * US);
        ref_running = 1'b0;
        stopped = $realtime;
        fell = 0.0;
        while ($realtime < stopped + 1.0 * US) begin
            #(REF_FS);
            if (!lock && fell == 0.0)
                fell = $realtime;
        end
        check("lock_falls_with_reference_stopped", fell > 0.0 && fell - stopped <= 0.6 * US,
              $sformatf("%.3f us after the stop", (fell - stopped) / US));
        ref_running = 1'b1;
        wait_lock(30.0e3, locked, at_fs);
        check("relocks_after_reference_returns", locked,
              $sformatf("%.2f us", (at_fs - stopped) / US - 1.0));
        if (locked)
            expect_frequency("frequency_after_relock", word, 100.0);
        check("outputs_kept_but_for_the_arming", out_en && oe && gate_gap_longest <= GATE_GAP_CYCLES * REF_FS,
              $sformatf("out_en %b, oe %b, %0d closings, longest gap %.1f REF cycles", out_en, oe, closes,
                        gate_gap_longest / REF_FS));
        end_case();
    endtask

    // ------------------------------------------------------------
    // loss of lock: 10 MHz error at a saturated fine code (case 3)
    // ------------------------------------------------------------
    task automatic case_rail();
        int  word, band_before, steps;
        real target, final_drift, railed_at, fell_at, at_fs;
        begin_case("lock_loss_rail");
        restart("tt");
        word = ratio_word(16.3);
        target = ratio_of(word) * 250.0e6;
        cold_start(word, locked, took_us);
        check("locks", locked);
        band_before = int'(band);
        // slow drift of 2 MHz/us, as with temperature, until code 1023 leaves 10 MHz
        final_drift = target - 10.0e6 - core.tuning(band_before, 1023.0);
        steps = int'(-final_drift / 80.0e3) + 1;
        railed_at = 0.0;
        fell_at = 0.0;
        for (int n = 0; n <= steps; n++) begin
            core.drift_hz = final_drift * real'(n) / real'(steps);
            #(40.0e6);
            if (railed_at == 0.0 && core.dac_code() == 1023)
                railed_at = $realtime;
            if (fell_at == 0.0 && !lock)
                fell_at = $realtime;
        end
        while (fell_at == 0.0 && $realtime < railed_at + 2.0 * US) begin
            #(REF_FS);
            if (!lock)
                fell_at = $realtime;
        end
        check("code_saturates", railed_at > 0.0);
        check("lock_falls_after_saturation", fell_at > 0.0 && railed_at > 0.0 && fell_at - railed_at <= 1.0 * US
              && fell_at >= railed_at - 0.2 * US,
              $sformatf("saturated at %.2f us, lock fell at %.2f us", railed_at / US, fell_at / US));
        wait_lock(40.0e3, locked, at_fs);
        check("recalibrates_to_another_band", locked && int'(band) != band_before,
              $sformatf("band %0d before, %0d after, lock %b", band_before, band, locked));
        if (locked)
            expect_frequency("frequency_after_recalibration", word, 100.0);
        check("outputs_kept_but_for_the_arming", out_en && oe && gate_gap_longest <= GATE_GAP_CYCLES * REF_FS,
              $sformatf("out_en %b, oe %b, %0d closings, longest gap %.1f REF cycles", out_en, oe, closes,
                        gate_gap_longest / REF_FS));
        end_case();
    endtask

    // ------------------------------------------------------------
    // register writes and read-back
    // ------------------------------------------------------------
    task automatic case_registers();
        int  word;
        logic [15:0] fine_read, full_read, kdco_read, norm_read, count_read, gear_read, error_read;
        logic [15:0] kept [6];
        logic [4:0]  addresses [6] = '{SEARCH, WINDOW, PHASE_SET, ERROR_SET, BAND_SET, NORM_SET};
        logic [15:0] written   [6] = '{16'h0155, 16'h000a, 16'h002b, 16'hfedc, 16'h0003, 16'h0155};
        begin_case("registers");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(2.0 * US);
        read(BAND, value);
        check("band_is_the_port", value == 16'(band), $sformatf("%0d against %0d", value, band));
        read(FINE, fine_read);
        check("fine_is_the_dac_code", int'(fine_read) - core.dac_code() <= 2 && core.dac_code() - int'(fine_read) <= 2,
              $sformatf("%0d against %0d", fine_read, core.dac_code()));
        read(FINE_FULL, full_read);
        check("fine_full_near_fine", int'(full_read >> 6) - int'(fine_read) <= 8 && int'(fine_read) - int'(full_read >> 6) <= 8,
              $sformatf("%h against %0d", full_read, fine_read));
        read(KDCO, kdco_read);
        read(NORM, norm_read);
        check("norm_from_kdco", kdco_read != 0 && real'(norm_read) * real'(kdco_read) > 102400.0 * 0.98
              && real'(norm_read) * real'(kdco_read) < 102400.0 * 1.02,
              $sformatf("NORM %0d, KDCO %0d", norm_read, kdco_read));
        read(COUNT, count_read);
        check("count_near_8n", real'(count_read) >= 8.0 * ratio_of(word) - 3.0
              && real'(count_read) <= 8.0 * ratio_of(word) + 3.0,
              $sformatf("%0d against %.1f", count_read, 8.0 * ratio_of(word)));
        read(GEAR, gear_read);
        check("track_gear", gear_read <= 16'd1, $sformatf("%0d", gear_read));
        read(ERROR, error_read);
        check("error_in_window", $signed(error_read) <= 8 && $signed(error_read) >= -8,
              $sformatf("%0d", $signed(error_read)));

        // settings keep what was written, within their widths
        for (int i = 0; i < 6; i++) begin
            read(addresses[i], kept[i]);
            write(addresses[i], written[i]);
            read(addresses[i], value);
            check($sformatf("read_back_%02h", addresses[i]), value == written[i], $sformatf("%h", value));
        end
        write(OVERRIDE, 16'h0001);
        #(REF_FS * 4.0);
        check("band_override", band == 4'd3, $sformatf("band %0d", band));
        write(OVERRIDE, 16'h0000);
        #(REF_FS * 4.0);
        check("band_override_released", band != 4'd3 || kept[4] == 16'd3, $sformatf("band %0d", band));
        for (int i = 0; i < 6; i++)
            write(addresses[i], kept[i]);
        end_case();
    endtask

    // ------------------------------------------------------------
    // writes of 3 to 40 MHz both ways keep lock (L8)
    // ------------------------------------------------------------
    task automatic case_small_writes();
        int  word;
        real steps [8] = '{3.0e6, -3.0e6, 10.0e6, -10.0e6, 20.0e6, -20.0e6, 40.0e6, -40.0e6};
        begin_case("writes_3_to_40_mhz");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(2.0 * US);
        drops = 0;
        for (int k = 0; k < 8; k++) begin
            word = ratio_word(ratio_of(word) + steps[k] / 250.0e6);
            set_ratio(word);
            #(3.0 * US);
            check($sformatf("lock_kept_%0d_mhz", int'(steps[k] / 1e6)), drops == 0 && lock,
                  $sformatf("%0d drops", drops));
            expect_frequency($sformatf("frequency_%0d_mhz", int'(steps[k] / 1e6)), word, 100.0);
        end
        read(STATUS, status);
        check("still_tracking", state_of(status) == STATE_TRACK, $sformatf("status %h", status));
        check("outputs_kept", out_en && oe && closes == 0 && gate_opens == 1,
              $sformatf("out_en %b, oe %b, %0d closings", out_en, oe, closes));
        end_case();
    endtask

    // ------------------------------------------------------------
    // 50 MHz steps both ways (case 2)
    // ------------------------------------------------------------
    task automatic case_large_steps();
        int  word, band_before;
        real at_fs;
        real steps [2] = '{50.0e6, -50.0e6};
        begin_case("steps_50_mhz");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(2.0 * US);
        band_before = int'(band);
        for (int k = 0; k < 2; k++) begin
            drops = 0;
            word = ratio_word(ratio_of(word) + steps[k] / 250.0e6);
            set_ratio(word);
            #(3.0 * US);
            wait_lock(5.0e3, locked, at_fs);
            check($sformatf("relocked_%0d_mhz", int'(steps[k] / 1e6)), locked && int'(band) == band_before,
                  $sformatf("%0d drops, band %0d, locked %b", drops, band, locked));
            expect_frequency($sformatf("frequency_%0d_mhz", int'(steps[k] / 1e6)), word, 100.0);
        end
        check("outputs_kept", out_en && oe && closes == 0 && gate_opens == 1,
              $sformatf("out_en %b, oe %b, %0d closings", out_en, oe, closes));
        end_case();
    endtask

    // ------------------------------------------------------------
    // 3.0 to 4.75 GHz and back, beyond the fine range (case 4)
    // ------------------------------------------------------------
    task automatic case_band_change();
        int  low_word, high_word, low_band;
        real at_fs, written_at;
        begin_case("band_change_writes");
        restart("tt");
        low_word  = ratio_word(12.0);
        high_word = ratio_word(19.0);
        cold_start(low_word, locked, took_us);
        check("locks_at_3000_mhz", locked);
        low_band = int'(band);
        set_ratio(high_word);
        written_at = $realtime;
        #(1.0 * US);
        wait_lock(25.0e3, locked, at_fs);
        check("relocks_at_4750_mhz", locked && int'(band) != low_band,
              $sformatf("band %0d from %0d in %.2f us", band, low_band, (at_fs - written_at) / US));
        expect_frequency("frequency_4750_mhz", high_word, 100.0);
        set_ratio(low_word);
        written_at = $realtime;
        #(1.0 * US);
        wait_lock(25.0e3, locked, at_fs);
        check("relocks_at_3000_mhz", locked && int'(band) == low_band,
              $sformatf("band %0d in %.2f us", band, (at_fs - written_at) / US));
        expect_frequency("frequency_3000_mhz", low_word, 100.0);
        check("outputs_kept_but_for_the_arming", out_en && oe && gate_gap_longest <= GATE_GAP_CYCLES * REF_FS,
              $sformatf("out_en %b, oe %b, %0d closings, longest gap %.1f REF cycles", out_en, oe, closes,
                        gate_gap_longest / REF_FS));
        end_case();
    endtask

    // ------------------------------------------------------------
    // standby and wake (case 5)
    // ------------------------------------------------------------
    task automatic standby_and_wake(input string name, input real drift, output bit relocked,
                                    output real relock_us);
        logic [15:0] band_before, full_before, norm_before, band_after, full_after, norm_after;
        real at_fs, woken;
        write(CMD, STANDBY);
        wait_state(STATE_STANDBY, 1000.0, reached, status);
        #(20.0 * REF_FS);
        check({name, "_standby"}, reached && !lock && div_rst && ring_en && bias_en,
              $sformatf("lock %b div_rst %b ring %b bias %b", lock, div_rst, ring_en, bias_en));
        check({name, "_outputs_gated"}, reached && !out_en && !oe && !status[8],
              $sformatf("out_en %b oe %b status %h", out_en, oe, status));
        read(BAND, band_before);
        read(FINE_FULL, full_before);
        read(NORM, norm_before);
        core.drift_hz = core.drift_hz + drift;
        #(2.0 * US);
        read(BAND, band_after);
        read(FINE_FULL, full_after);
        read(NORM, norm_after);
        check({name, "_codes_kept"}, band_after == band_before && full_after == full_before
              && norm_after == norm_before,
              $sformatf("band %0d/%0d fine %h/%h norm %0d/%0d", band_before, band_after, full_before,
                        full_after, norm_before, norm_after));
        write(CMD, WAKE);
        woken = $realtime - REF_FS;
        wait_lock(5.0e3, relocked, at_fs);
        relock_us = (at_fs - woken) / US;
        #(4.0 * REF_FS);
        check({name, "_outputs_after_wake"}, relocked && out_en && oe && lock_rose_at > woken && opened_at >= lock_rose_at
              && opened_state == STATE_TRACK,
              $sformatf("out_en %b, opened %.3f us after the wake in state %0d, lock %.3f us after it", out_en,
                        (opened_at - woken) / US, opened_state, (lock_rose_at - woken) / US));
    endtask

    task automatic case_standby();
        int  word;
        real relock_us;
        begin_case("standby_wake");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(2.0 * US);
        standby_and_wake("kept", 0.0, locked, relock_us);
        check("relock_within_1_us", locked && relock_us <= 1.0, $sformatf("%.3f us", relock_us));
        expect_frequency("frequency", word, 100.0);
        end_case();
    endtask

    task automatic case_standby_drift();
        int  word;
        real relock_us;
        real drifts [4] = '{12.0e6, -12.0e6, 24.0e6, -24.0e6};
        begin_case("standby_wake_drift");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        for (int k = 0; k < 4; k++) begin
            #(2.0 * US);
            standby_and_wake($sformatf("drift_%0d_mhz", int'(drifts[k] / 1e6)), drifts[k], locked, relock_us);
            check($sformatf("relock_%0d_mhz_within_1_us", int'(drifts[k] / 1e6)), locked && relock_us <= 1.0,
                  $sformatf("%.3f us", relock_us));
            expect_frequency($sformatf("frequency_%0d_mhz", int'(drifts[k] / 1e6)), word, 100.0);
        end
        end_case();
    endtask

    // ------------------------------------------------------------
    // sleep: ring stopped, wake through the fine search
    // ------------------------------------------------------------
    task automatic case_sleep();
        int  word, band_before;
        real at_fs, woken;
        begin_case("sleep");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(2.0 * US);
        band_before = int'(band);
        write(CMD, SLEEP);
        wait_state(STATE_SLEEP, 2000.0, reached, status);
        #(10.0 * REF_FS);
        check("asleep", reached && !lock && !ring_en && div_rst,
              $sformatf("lock %b ring %b div_rst %b", lock, ring_en, div_rst));
        // both move on REF edges, so 7.5 cycles means at least 8
        check("outputs_gated_8_cycles_before_the_ring_stops", !out_en && closes == 1 && closed_at > 0.0
              && stopped_at - closed_at >= 7.5 * REF_FS,
              $sformatf("out_en %b, %0d closings, out_en fell %.1f REF cycles before ring_en", out_en, closes,
                        (stopped_at - closed_at) / REF_FS));
        check("gate_shut_before_the_ring_stops", !oe && stops_with_gate_open == 0 && holds_with_gate_open == 0
              && gate_closed_at > closed_at && gate_closed_at < stopped_at,
              $sformatf("oe %b, oe fell %.1f REF cycles after out_en and %.1f before ring_en, %0d stops and %0d holds with oe high",
                        oe, (gate_closed_at - closed_at) / REF_FS, (stopped_at - gate_closed_at) / REF_FS,
                        stops_with_gate_open, holds_with_gate_open));
        check("buffers_held_once_the_ring_stops", buffer_hold && held_at > stopped_at,
              $sformatf("hold %b, held %.1f REF cycles after ring_en fell", buffer_hold,
                        (held_at - stopped_at) / REF_FS));
        #(2.0 * US);
        write(CMD, WAKE);
        woken = $realtime;
        wait_lock(15.0e3, locked, at_fs);
        check("wakes_to_lock", locked && int'(band) == band_before,
              $sformatf("%.2f us, band %0d from %0d", (at_fs - woken) / US, band, band_before));
        #(4.0 * REF_FS);
        check("outputs_after_wake", locked && out_en && oe && lock_rose_at > woken && opened_at >= lock_rose_at
              && opened_state == STATE_TRACK,
              $sformatf("out_en %b, opened %.3f us after the wake in state %0d, lock %.3f us after it", out_en,
                        (opened_at - woken) / US, opened_state, (lock_rose_at - woken) / US));
        // let go on the edge that raises ring_en again
        check("buffers_released_as_the_ring_starts", !buffer_hold && released_at > woken
              && released_at == ring_rose_at,
              $sformatf("hold %b, released %.1f REF cycles after the wake, ring_en rose %.1f after it",
                        buffer_hold, (released_at - woken) / REF_FS, (ring_rose_at - woken) / REF_FS));
        expect_frequency("frequency", word, 100.0);
        end_case();
    endtask

    // ------------------------------------------------------------
    // calibrations that cannot succeed
    // ------------------------------------------------------------
    task automatic expect_halt(input string name, input bit band_flag, input int band_expected);
        bit halted;
        halted = 1'b0;
        wait_state(STATE_HALT, 30000.0, halted, status);
        #(5.0 * US);
        read(STATUS, status);
        check({name, "_halts"}, halted && state_of(status) == STATE_HALT, $sformatf("status %h", status));
        check({name, "_flag"}, band_flag ? (status[5] && !status[6]) : (status[6] && !status[5]),
              $sformatf("status %h", status));
        check({name, "_never_locks"}, rises == 0 && !lock, $sformatf("%0d lock rises", rises));
        check({name, "_outputs_gated"}, opens == 0 && !out_en && gate_opens == 0 && !oe,
              $sformatf("%0d openings, oe %b", opens, oe));
        check({name, "_loop_open"}, ring_en && !div_rst && modulus == 5'd16
              && (band_expected < 0 || int'(band) == band_expected),
              $sformatf("ring %b div_rst %b modulus %0d band %0d", ring_en, div_rst, modulus, band));
    endtask

    task automatic case_band_error();
        begin_case("band_error");
        restart("tt");
        rises = 0;
        set_ratio(ratio_word(31.9));
        write(CMD, START);
        expect_halt("above_the_top", 1'b1, 15);
        restart("tt");
        core.drift_hz = 2.0e9;
        rises = 0;
        set_ratio(ratio_word(12.0));
        write(CMD, START);
        expect_halt("below_the_bottom", 1'b1, 0);
        end_case();
    endtask

    task automatic case_gain_error();
        real slopes [2] = '{0.1e6, 2.0e6};
        int  codes  [2] = '{850, 270};
        begin_case("gain_error");
        for (int k = 0; k < 2; k++) begin
            restart("tt");
            rises = 0;
            core.kscale = slopes[k] / core.kdco(8);
            set_ratio(ratio_word(core.tuning(8, real'(codes[k])) / 250.0e6));
            write(CMD, START);
            expect_halt($sformatf("kdco_%0d_khz", int'(slopes[k] / 1e3)), 1'b0, -1);
        end
        end_case();
    endtask

    // ------------------------------------------------------------
    // TRACK from the state of another run
    // ------------------------------------------------------------
    task automatic case_track();
        int  word;
        real at_fs, started;
        logic [15:0] state [6];
        logic [4:0]  reads  [6] = '{BAND, FINE_FULL, GEAR, NORM, PHASE, ERROR};
        logic [4:0]  writes [6] = '{BAND_SET, FINE_SET, GEAR_SET, NORM_SET, PHASE_SET, ERROR_SET};
        begin_case("track_handover");
        restart("tt");
        word = ratio_word(16.3);
        cold_start(word, locked, took_us);
        check("locks", locked);
        #(3.0 * US);
        for (int i = 0; i < 6; i++)
            read(reads[i], state[i]);
        restart("tt");
        // as a run started from a saved state, the model's bias has settled
        core.bias_settled = 1'b1;
        set_ratio(word);
        for (int i = 0; i < 6; i++)
            write(writes[i], state[i]);
        write(CMD, TRACK);
        started = $realtime;
        wait_lock(3.0e3, locked, at_fs);
        check("locks_after_track", locked, $sformatf("%.3f us", (at_fs - started) / US));
        #(4.0 * REF_FS);
        check("outputs_after_track", out_en && oe && opens == 1 && opened_state == STATE_TRACK && opened_at >= lock_first_at
              && opened_at - ring_rose_at >= 15.5 * REF_FS,
              $sformatf("out_en %b, %0d openings in state %0d, %.1f REF cycles after ring_en", out_en, opens,
                        opened_state, (opened_at - ring_rose_at) / REF_FS));
        read(BAND, value);
        check("band_from_band_set", value == state[0] && band == state[0][3:0], $sformatf("%0d", value));
        read(NORM, value);
        check("norm_from_norm_set", value == state[3], $sformatf("%0d", value));
        expect_frequency("frequency", word, 100.0);
        end_case();
    endtask

    // ------------------------------------------------------------
    // every case in turn
    // ------------------------------------------------------------
    task automatic run_cases();
        if (selected("startup_lock"))        case_startup();
        if (selected("band_search_tt"))      case_band_search("tt");
        if (selected("band_search_ss"))      case_band_search("ss");
        if (selected("band_search_ff"))      case_band_search("ff");
        if (selected("gain_trim"))           case_gain_trim();
        if (selected("lock_loss_reference")) case_reference_stop();
        if (selected("lock_loss_rail"))      case_rail();
        if (selected("registers"))           case_registers();
        if (selected("writes_3_to_40_mhz"))  case_small_writes();
        if (selected("steps_50_mhz"))        case_large_steps();
        if (selected("band_change_writes"))  case_band_change();
        if (selected("standby_wake"))        case_standby();
        if (selected("standby_wake_drift"))  case_standby_drift();
        if (selected("sleep"))               case_sleep();
        if (selected("band_error"))          case_band_error();
        if (selected("gain_error"))          case_gain_error();
        if (selected("track_handover"))      case_track();
    endtask
