`timescale 1ns / 1fs

module chril_logic_tb;

    localparam real REF_PERIOD = 20.0;
    localparam real FREF = 50.0e6;
    localparam real PUMP_UNIT = 8.0e-6;
    localparam real R_FILTER = 9.1e3;
    localparam real C1 = 36.0e-12;
    localparam real C2 = 3.6e-12;
    localparam real R_LADDER = 3.0e3;
    localparam real FORCE_LOW = 0.6;
    localparam real FORCE_HIGH = 1.1;
    localparam real TRIP_LOW = 0.46;
    localparam real TRIP_HIGH = 1.29;
    localparam real HYSTERESIS = 0.015;
    localparam real ACCEPT_LOW = 0.45;
    localparam real ACCEPT_HIGH = 1.30;
    localparam real CENTRE = 0.875;
    localparam real LOOP_GAIN = 1.18e3;
    localparam real GAIN_ERROR = 0.30;
    localparam int WINDOW = 256;
    localparam real FB_LIMIT = 200.0e6;
    localparam real SUBSTEP = 0.2;

    // The bias and the ring's 250 kHz gate filter are taken as settled 8 us
    // after power-up, and until then the ring runs at 60% of its table.
    localparam real BIAS_SETTLING = 8000.0;
    localparam real BIAS_SHORTFALL = 0.6;

    // C1 droops 5 mV over 100 us of standby, the hot leakage budget
    localparam real STANDBY_DROOP = 50.0;

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] BAND = 2'd1;
    localparam logic [1:0] PUMP = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;
    localparam int READY = 0;
    localparam int LOCKED = 1;
    localparam int FAILED = 3;
    localparam int DRIFT = 4;
    localparam int SEEN_LOW = 5;
    localparam int SEEN_HIGH = 6;

    // dut
    logic       ref_clock = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic [1:0] reg_select = STATUS;
    logic       reg_write = 1'b0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       vc_low = 1'b0;
    logic       vc_high = 1'b0;
    logic [2:0] band;
    logic [2:0] code;
    logic [1:0] m_sel;
    logic       pump_enable;
    logic       ring_enable;
    logic       buffer_enable;
    logic       pfd_reset;
    logic       hold;
    logic       c1_connect;
    logic       force_lo;
    logic       force_hi;

    chril_control dut (
        .\ref (ref_clock),
        .rst_n(rst_n),
        .fb(fb),
        .reg_select(reg_select),
        .reg_write(reg_write),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .vc_low(vc_low),
        .vc_high(vc_high),
        .band(band),
        .code(code),
        .m_sel(m_sel),
        .pump_enable(pump_enable),
        .ring_enable(ring_enable),
        .buffer_enable(buffer_enable),
        .pfd_reset(pfd_reset),
        .hold(hold),
        .c1_connect(c1_connect),
        .force_lo(force_lo),
        .force_hi(force_hi)
    );

    always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

    // tuning tables
    string table_folder;
    string corner;
    int    points;
    real   table_vctrl [32];
    real   table_log [4][32];
    real   vdd;

    task automatic load_table(input string name);
        int file;
        int found;
        string path;
        path = {table_folder, "/ring_", name, ".txt"};
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "no tuning table %s", path);
        end
        found = $fscanf(file, "%d %f\n", points, vdd);
        if (found != 2 || points < 4 || points > 32) begin
            $fatal(1, "bad first line in %s", path);
        end
        for (int i = 0; i < points; i++) begin
            real f0, f1, f2, f3;
            found = $fscanf(file, "%f %f %f %f %f\n", table_vctrl[i], f0, f1, f2, f3);
            if (found != 5 || f0 <= 0.0 || f1 <= 0.0 || f2 <= 0.0 || f3 <= 0.0) begin
                $fatal(1, "bad row %0d in %s", i + 1, path);
            end
            table_log[0][i] = $ln(f0);
            table_log[1][i] = $ln(f1);
            table_log[2][i] = $ln(f2);
            table_log[3][i] = $ln(f3);
        end
        $fclose(file);
        corner = name;
    endtask

    // ln f is interpolated, and extrapolated from the end segments
    function automatic real table_hz(input int index, input real vctrl);
        int i;
        real x;
        i = 0;
        while (i < points - 2 && vctrl > table_vctrl[i + 1]) i++;
        x = (vctrl - table_vctrl[i]) / (table_vctrl[i + 1] - table_vctrl[i]);
        return $exp(table_log[index][i] + x * (table_log[index][i + 1] - table_log[index][i]));
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int band_of(input logic [2:0] thermometer);
        case (thermometer)
            3'b000: return 0;
            3'b001: return 1;
            3'b011: return 2;
            3'b111: return 3;
            default: return -1;
        endcase
    endfunction

    // loop model state
    real ring_scale = 1.0;
    real power_time = 0.0;
    real v1 = 0.0;
    real v2 = 0.0;
    real phase = 0.0;
    real next_toggle = 1.0;
    real last_time = 0.0;
    int  divide_ratio = 12;
    bit  up = 1'b0;
    bit  dn = 1'b0;
    real up_start = 0.0;
    real dn_start = 0.0;
    real phase_error = 0.0;
    real fb_peak = 0.0;
    int  band_faults = 0;

    // inputs seen since the last advance
    bit  held_force_lo, held_force_hi, held_pump, held_connect, held_running, held_hold;
    int  held_band;
    real held_current;

    function automatic real ring_hz(input int index, input real vctrl, input real at);
        real f;
        if (index < 0) return 0.0;
        f = ring_scale * table_hz(index, vctrl);
        if (at - power_time < BIAS_SETTLING) f = f * BIAS_SHORTFALL;
        return f;
    endfunction

    function automatic real fb_hz();
        if (!held_running || held_hold) return 0.0;
        return ring_hz(held_band, v2, last_time) / divide_ratio;
    endfunction

    task automatic advance();
        real now;
        real elapsed;
        now = $realtime;
        elapsed = now - last_time;
        if (elapsed > 0.0) begin
            real rate;
            int steps;
            real h;
            rate = fb_hz();
            if (rate > fb_peak) fb_peak = rate;
            phase += rate * elapsed * 1.0e-9;
            steps = int'($ceil(elapsed / SUBSTEP));
            h = elapsed / steps * 1.0e-9;
            for (int k = 0; k < steps; k++) begin
                // backward Euler on the two filter nodes
                real g_ladder, g_filter, target, a11, a12, a21, a22, b1, b2, det;
                g_ladder = held_force_lo || held_force_hi ? 1.0 / R_LADDER : 0.0;
                target = held_force_hi ? FORCE_HIGH : FORCE_LOW;
                g_filter = held_connect ? 1.0 / R_FILTER : 0.0;
                a11 = C2 / h + g_ladder + g_filter;
                a12 = -g_filter;
                b1 = C2 / h * v2 + g_ladder * target + held_current;
                if (held_connect) begin
                    a21 = -g_filter;
                    a22 = C1 / h + g_filter;
                    b2 = C1 / h * v1;
                    det = a11 * a22 - a12 * a21;
                    v2 = (b1 * a22 - a12 * b2) / det;
                    v1 = (a11 * b2 - a21 * b1) / det;
                end else begin
                    v2 = b1 / a11;
                    if (!held_running) v1 -= STANDBY_DROOP * h;
                end
            end
            if (v2 < 0.0) v2 = 0.0;
            if (v2 > vdd) v2 = vdd;
        end
        last_time = now;

        // window comparator
        if (v2 > TRIP_HIGH) vc_high = 1'b1;
        else if (v2 < TRIP_HIGH - HYSTERESIS) vc_high = 1'b0;
        if (v2 < TRIP_LOW) vc_low = 1'b1;
        else if (v2 > TRIP_LOW + HYSTERESIS) vc_low = 1'b0;

        held_force_lo = force_lo;
        held_force_hi = force_hi;
        held_pump = pump_enable && !pfd_reset;
        held_connect = c1_connect;
        held_running = ring_enable;
        held_band = band_of(band);
        if (held_band < 0 && ring_enable) band_faults++;
        if (hold) begin
            phase = 0.0;
            next_toggle = 1.0;
            fb = 1'b0;
        end
        held_hold = hold;
        held_current = held_pump ? PUMP_UNIT * (1 + code) * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
    endtask

    always @(force_lo, force_hi, pump_enable, pfd_reset, c1_connect, ring_enable, hold, band, code)
        advance();

    // phase-frequency detector, error is fb minus ref
    task automatic detector_reference();
        advance();
        if (pfd_reset) begin
            up = 1'b0;
            dn = 1'b0;
        end else if (dn) begin
            dn = 1'b0;
            phase_error = dn_start - $realtime;
        end else begin
            up = 1'b1;
            up_start = $realtime;
        end
        advance();
    endtask

    task automatic detector_feedback();
        if (pfd_reset) begin
            up = 1'b0;
            dn = 1'b0;
        end else if (up) begin
            up = 1'b0;
            phase_error = $realtime - up_start;
        end else begin
            dn = 1'b1;
            dn_start = $realtime;
        end
        advance();
    endtask

    always @(posedge ref_clock) detector_reference();

    always @(posedge pfd_reset) begin
        advance();
        up = 1'b0;
        dn = 1'b0;
        advance();
    end

    // fb from the phase accumulator, the ratio changes at terminal count
    real first_fb = -1.0;
    int  startups = 0;
    int  startup_faults = 0;

    initial begin
        forever begin
            real rate;
            real wait_time;
            advance();
            rate = fb_hz();
            wait_time = rate > 0.0 ? (next_toggle - phase) / rate * 1.0e9 : 1.0;
            if (wait_time > 1.0) wait_time = 1.0;
            if (wait_time < 1.0e-6) wait_time = 1.0e-6;
            #(wait_time);
            advance();
            if (!held_hold && held_running && phase >= next_toggle - 1.0e-7) begin
                next_toggle += 0.5;
                fb = !fb;
                if (fb) begin
                    divide_ratio = 12 + 3 * int'(m_sel);
                    if (first_fb < 0.0) begin
                        first_fb = $realtime;
                        if (first_fb - power_time < BIAS_SETTLING) startup_faults++;
                    end
                    detector_feedback();
                end
            end
        end
    end

    // loop quality
    function automatic real frequency_ppm();
        if (band_of(band) < 0 || !ring_enable) return 1.0e6;
        return (ring_hz(band_of(band), v2, $realtime) / divide_ratio / FREF - 1.0) * 1.0e6;
    endfunction

    function automatic bit settled_now(input real ppm_limit, input real phase_limit);
        real ppm;
        ppm = frequency_ppm();
        return pump_enable && ppm < ppm_limit && ppm > -ppm_limit
               && phase_error < phase_limit && phase_error > -phase_limit;
    endfunction

    // continuous checks
    int  forced_cycles = 0;
    int  forced_faults = 0;
    int  buffer_faults = 0;
    bit  buffer_allowed = 1'b0;
    bit  clean_pending = 1'b0;
    real first_buffer_fault = -1.0;

    always @(negedge ref_clock) begin
        if (force_lo || force_hi) begin
            forced_cycles++;
            if (pump_enable || !pfd_reset || (force_lo && force_hi)) forced_faults++;
        end
        if (!rst_n || force_lo || force_hi) begin
            buffer_allowed = 1'b0;
            clean_pending = 1'b0;
        end else if (!ring_enable) begin
            buffer_allowed = 1'b0;
            clean_pending = 1'b1;
        end else if (clean_pending && pump_enable) begin
            buffer_allowed = 1'b1;
        end else if (reg_select == STATUS && reg_rdata[LOCKED]) begin
            buffer_allowed = 1'b1;
        end
        if (buffer_enable && (!buffer_allowed || !pump_enable)) begin
            if (buffer_faults == 0) first_buffer_fault = $realtime;
            buffer_faults++;
        end
    end

    // edge times
    real rise_ring, rise_connect, fall_hold, fall_reset, rise_pump, rise_buffer;

    always @(posedge ring_enable) rise_ring = $realtime;
    always @(posedge c1_connect) rise_connect = $realtime;
    always @(negedge hold) fall_hold = $realtime;
    always @(negedge pfd_reset) fall_reset = $realtime;
    always @(posedge pump_enable) rise_pump = $realtime;
    always @(posedge buffer_enable) rise_buffer = $realtime;

    real forced_time = 0.0;
    real force_start = 0.0;
    int  force_windows = 0;
    bit  forcing = 1'b0;

    always @(force_lo, force_hi) begin
        if (forcing) forced_time += $realtime - force_start;
        forcing = force_lo || force_hi;
        force_start = $realtime;
    end

    always @(posedge force_lo or posedge force_hi) force_windows++;

    task automatic clear_forcing();
        forced_time = 0.0;
        force_start = $realtime;
        force_windows = 0;
    endtask

    // results
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("check %s %s: %s", name, ok ? "pass" : "fail", detail);
    endtask

    // register access
    logic [7:0] control_value = '0;

    task automatic write_register(input logic [1:0] select, input logic [7:0] value);
        @(negedge ref_clock);
        reg_select = select;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge ref_clock);
        reg_write = 1'b0;
        reg_select = STATUS;
    endtask

    task automatic read_register(input logic [1:0] select, output logic [7:0] value);
        @(negedge ref_clock);
        reg_select = select;
        #1;
        value = reg_rdata;
        reg_select = STATUS;
    endtask

    task automatic set_control(input bit standby, input bit recalibrate, input int ratio);
        control_value = {3'b000, 1'b0, 2'(ratio), recalibrate, standby};
        write_register(CONTROL, control_value);
    endtask

    task automatic status_bit(input int position, output bit value);
        logic [7:0] status;
        read_register(STATUS, status);
        value = status[position];
    endtask

    task automatic wait_status(input int position, input bit level, input real timeout, output bit ok);
        real start;
        bit value;
        start = $realtime;
        ok = 1'b0;
        while ($realtime - start < timeout) begin
            status_bit(position, value);
            if (value == level) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    // time at which a good streak of at least one microsecond began
    task automatic wait_settled(input real ppm_limit, input real phase_limit, input real timeout,
                                output bit ok, output real settled);
        real start;
        real streak;
        start = $realtime;
        streak = -1.0;
        ok = 1'b0;
        settled = start + timeout;
        while ($realtime - start < timeout) begin
            @(negedge ref_clock);
            if (settled_now(ppm_limit, phase_limit)) begin
                if (streak < 0.0) streak = $realtime;
                if ($realtime - streak >= 1000.0) begin
                    ok = 1'b1;
                    settled = streak;
                    break;
                end
            end else begin
                streak = -1.0;
            end
        end
    endtask

    // away from the monitor's falling edge, where the reset would race it
    task automatic apply_reset();
        @(posedge ref_clock);
        #1;
        rst_n = 1'b0;
    endtask

    task automatic power_up(input string name, input real scale);
        apply_reset();
        control_value = '0;
        reg_write = 1'b0;
        reg_select = STATUS;
        load_table(name);
        ring_scale = scale;
        v1 = 0.0;
        v2 = 0.0;
        repeat (5) @(negedge ref_clock);
        advance();
        power_time = $realtime;
        first_fb = -1.0;
        startups++;
        rst_n = 1'b1;
    endtask

    task automatic ramp_scale(input real goal, input real duration);
        real start_scale;
        int steps;
        start_scale = ring_scale;
        steps = int'(duration / REF_PERIOD);
        for (int k = 1; k <= steps; k++) begin
            @(posedge ref_clock);
            advance();
            ring_scale = start_scale + (goal - start_scale) * k / steps;
        end
    endtask

    // calibration rule applied to the table
    function automatic real expected_count(input int index, input real vctrl);
        return table_hz(index, vctrl) * ring_scale / 12.0 * WINDOW / FREF;
    endfunction

    function automatic real expected_estimate(input int index, input int ratio);
        real low, high, goal;
        low = expected_count(index, FORCE_LOW);
        high = expected_count(index, FORCE_HIGH);
        goal = WINDOW * (12.0 + 3.0 * ratio) / 12.0;
        return FORCE_LOW + (FORCE_HIGH - FORCE_LOW) * (goal - low) / (high - low);
    endfunction

    function automatic real estimate_volts(input logic [11:0] value);
        return FORCE_LOW + (FORCE_HIGH - FORCE_LOW) * $signed(value) / 1024.0;
    endfunction

    // Bands whose distances from the centre lie within a count's worth of
    // the best are all accepted, because count quantisation decides them.
    function automatic bit band_allowed(input int ratio, input int chosen);
        real best, distance, estimate, slack;
        int best_index;
        best = 1.0e9;
        best_index = -1;
        for (int b = 0; b < 4; b++) begin
            estimate = expected_estimate(b, ratio);
            distance = estimate > CENTRE ? estimate - CENTRE : CENTRE - estimate;
            if (estimate >= ACCEPT_LOW && estimate <= ACCEPT_HIGH && distance < best) begin
                best = distance;
                best_index = b;
            end
        end
        if (best_index < 0 || chosen < 0) return 1'b0;
        if (chosen == best_index) return 1'b1;
        estimate = expected_estimate(chosen, ratio);
        distance = estimate > CENTRE ? estimate - CENTRE : CENTRE - estimate;
        slack = 1.5 * (FORCE_HIGH - FORCE_LOW)
                / (expected_count(chosen, FORCE_HIGH) - expected_count(chosen, FORCE_LOW));
        return estimate >= ACCEPT_LOW - slack && estimate <= ACCEPT_HIGH + slack
               && distance <= best + 2.0 * slack;
    endfunction

    // lock voltage of a band by bisection, and the local tuning slope there
    function automatic real lock_vctrl(input int index, input int ratio);
        real low, high, middle, goal;
        low = 0.3;
        high = 1.5;
        goal = (12.0 + 3.0 * ratio) * FREF;
        for (int k = 0; k < 40; k++) begin
            middle = (low + high) / 2.0;
            if (table_hz(index, middle) * ring_scale < goal) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    function automatic real local_slope(input int index, input real vctrl);
        return ($ln(table_hz(index, vctrl + 0.025)) - $ln(table_hz(index, vctrl - 0.025))) / 0.05;
    endfunction

    // stored per corner
    string corners [3] = '{"tt", "ss", "ff"};
    int calibrated_band [3][4];
    int calibrated_code [3][4];

    function automatic int corner_index(input string name);
        for (int i = 0; i < 3; i++)
            if (corners[i] == name) return i;
        return 0;
    endfunction

    task automatic read_results(output int bands [4], output int codes [4], output bit any_failed);
        logic [7:0] value;
        any_failed = 1'b0;
        for (int r = 0; r < 4; r++) begin
            set_control(1'b0, 1'b0, r);
            read_register(BAND, value);
            bands[r] = int'(value[1:0]);
            read_register(PUMP, value);
            codes[r] = int'(value[2:0]);
            read_register(STATUS, value);
            if (value[FAILED]) any_failed = 1'b1;
        end
    endtask

    task automatic calibration_checks();
        bit ok;
        string detail;
        int bands [4];
        int codes [4];
        bit any_failed;
        real tolerance;

        ok = 1'b1;
        detail = "";
        for (int b = 0; b < 4; b++) begin
            real low, high;
            low = expected_count(b, FORCE_LOW);
            high = expected_count(b, FORCE_HIGH);
            detail = {detail, $sformatf(" band%0d %0d/%.1f %0d/%.1f", b,
                      dut.count_low[b], low, dut.count_high[b], high)};
            if (!dut.count_valid[b] || magnitude(dut.count_low[b] - low) > 1.5
                || magnitude(dut.count_high[b] - high) > 1.5) ok = 1'b0;
        end
        check({"calibration_counts_", corner}, ok, detail);

        read_results(bands, codes, any_failed);
        ok = 1'b1;
        detail = "";
        for (int r = 0; r < 4; r++) begin
            real expected, measured;
            expected = expected_estimate(bands[r], r);
            measured = estimate_volts(dut.estimate_table[r]);
            tolerance = 2.0 * (FORCE_HIGH - FORCE_LOW)
                        / (expected_count(bands[r], FORCE_HIGH) - expected_count(bands[r], FORCE_LOW)) + 0.002;
            detail = {detail, $sformatf(" N%0d band%0d %.3f/%.3f V", 12 + 3 * r, bands[r], measured, expected)};
            if (magnitude(measured - expected) > tolerance) ok = 1'b0;
        end
        check({"calibration_estimates_", corner}, ok, detail);

        ok = !any_failed;
        detail = "";
        for (int r = 0; r < 4; r++) begin
            detail = {detail, $sformatf(" N%0d band%0d", 12 + 3 * r, bands[r])};
            if (!band_allowed(r, bands[r])) ok = 1'b0;
        end
        check({"calibration_bands_", corner}, ok, {detail, any_failed ? " calibration_failed" : ""});

        ok = 1'b1;
        detail = "";
        for (int r = 0; r < 4; r++) begin
            real gain;
            gain = PUMP_UNIT * (1 + codes[r]) * FREF * local_slope(bands[r], lock_vctrl(bands[r], r)) / LOOP_GAIN;
            detail = {detail, $sformatf(" N%0d code%0d %.2f", 12 + 3 * r, codes[r], gain)};
            if (gain < 1.0 - GAIN_ERROR || gain > 1.0 + GAIN_ERROR) ok = 1'b0;
        end
        check({"trim_gain_", corner}, ok, {" loop gain over nominal:", detail});

        for (int r = 0; r < 4; r++) begin
            calibrated_band[corner_index(corner)][r] = bands[r];
            calibrated_code[corner_index(corner)][r] = codes[r];
        end
    endtask

    task automatic lock_at(input int ratio, input real timeout, output bit ok, output string detail);
        bit locked;
        bit failed;
        bit settled;
        real settle_time;
        set_control(1'b0, 1'b0, ratio);
        wait_status(LOCKED, 1'b1, timeout, locked);
        wait_settled(100.0, 1.0, 10000.0, settled, settle_time);
        status_bit(FAILED, failed);
        ok = locked && settled && !failed && v2 >= 0.4 && v2 <= 1.35;
        detail = $sformatf("N%0d band%0d code%0d vctrl %.3f V %.1f ppm phase %.3f ns locked %0d failed %0d",
                           12 + 3 * ratio, band_of(band), code, v2, frequency_ppm(), phase_error,
                           locked, failed);
    endtask

    // cases
    task automatic begin_case(input string name);
        $display("case %s from %.2f us", name, $realtime / 1000.0);
    endtask

    task automatic case_cold_start(input string name);
        bit ok;
        string detail;
        begin_case({"cold_start_", name});

        power_up(name, 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        check({"cold_start_", name, "_ready"}, ok, $sformatf("ready %0d after %.1f us", ok,
              ($realtime - power_time) / 1000.0));
        calibration_checks();
        for (int r = 0; r < 4; r++) begin
            lock_at(r, 40000.0, ok, detail);
            check($sformatf("cold_start_%s_n%0d", name, 12 + 3 * r), ok, detail);
        end
    endtask

    task automatic case_hop();
        bit ok;
        bit locked;
        string detail;
        string chosen;
        real start;
        real settle_time;
        real estimate;
        bit want_high;
        begin_case("hop_750_900");

        chosen = "";
        for (int i = 0; i < 3; i++)
            if (chosen == "" && calibrated_band[i][1] != calibrated_band[i][2]) chosen = corners[i];
        check("hop_750_900_band_change", chosen != "",
              chosen == "" ? "no corner changes band between N15 and N18" : {"at ", chosen});
        if (chosen == "") chosen = "tt";

        power_up(chosen, 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        lock_at(1, 40000.0, ok, detail);
        estimate = estimate_volts(dut.estimate_table[2]);
        want_high = estimate >= 0.85;
        clear_forcing();
        start = $realtime;
        set_control(1'b0, 1'b0, 2);
        repeat (5) @(negedge ref_clock);
        ok = (want_high ? force_hi : force_lo) && !(want_high ? force_lo : force_hi);
        check("hop_750_900_ladder", ok, $sformatf("estimate %.3f V, force_lo %0d force_hi %0d",
              estimate, force_lo, force_hi));
        wait_settled(100.0, 1.0e9, 20000.0, ok, settle_time);
        settle_time -= start;
        check("hop_750_900_settles", ok && settle_time <= 5000.0,
              $sformatf("within 100 ppm %.2f us after the hop, forced %.2f us, band%0d",
                        settle_time / 1000.0, forced_time / 1000.0, band_of(band)));
        wait_status(LOCKED, 1'b1, 20000.0, locked);
        check("hop_750_900_locks", locked, $sformatf("lock declared %.2f us after the hop",
              ($realtime - start) / 1000.0));
    endtask

    task automatic case_standby();
        bit ok;
        bit locked;
        string detail;
        int band_before;
        logic [2:0] code_before;
        real exit_time;
        real settle_time;
        real v1_before;
        bit settled_at_buffer;
        bit relocked;
        begin_case("standby");

        power_up("tt", 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        lock_at(3, 40000.0, ok, detail);
        check("standby_locks_before", ok, detail);
        band_before = band_of(band);
        code_before = code;
        v1_before = v1;

        set_control(1'b1, 1'b0, 3);
        repeat (4) @(negedge ref_clock);
        ok = !pump_enable && !ring_enable && !buffer_enable && !c1_connect && hold && pfd_reset
             && band_of(band) == band_before && code == code_before;
        check("standby_parks", ok, $sformatf("pump %0d ring %0d buffer %0d c1 %0d hold %0d pfd_reset %0d band%0d code%0d",
              pump_enable, ring_enable, buffer_enable, c1_connect, hold, pfd_reset, band_of(band), code));

        #(100000.0);
        clear_forcing();
        rise_buffer = -1.0;
        settled_at_buffer = 1'b0;
        set_control(1'b0, 1'b0, 3);
        exit_time = $realtime - REF_PERIOD / 2;
        fork
            for (int k = 0; k < 200 && rise_buffer < 0.0; k++) begin
                @(negedge ref_clock);
                if (buffer_enable) settled_at_buffer = settled_now(100.0, 1.0);
            end
            wait_settled(100.0, 1.0, 10000.0, relocked, settle_time);
        join
        ok = rise_connect >= rise_ring - 0.001 && rise_connect <= rise_ring + 0.001
             && magnitude(fall_hold - rise_ring - 2 * REF_PERIOD) < 0.01
             && magnitude(fall_reset - rise_ring - 2 * REF_PERIOD) < 0.01
             && magnitude(rise_pump - rise_ring - 3 * REF_PERIOD) < 0.01;
        check("standby_exit_sequence", ok, $sformatf(
              "after ring_enable: c1_connect %.0f ns, hold released %.0f ns, pfd_reset released %.0f ns, pump %.0f ns",
              rise_connect - rise_ring, fall_hold - rise_ring, fall_reset - rise_ring, rise_pump - rise_ring));
        check("standby_clean_exit", force_windows == 0 && band_of(band) == band_before && code == code_before,
              $sformatf("forced %.2f us, band%0d code%0d, C1 moved %.1f mV", forced_time / 1000.0,
                        band_of(band), code, (v1 - v1_before) * 1000.0));
        check("standby_buffer_returns", rise_buffer > 0.0 && rise_buffer - rise_pump <= 2000.0 && settled_at_buffer,
              rise_buffer > 0.0 ? $sformatf("buffer_enable %.2f us after the pump, loop settled then %0d",
                                             (rise_buffer - rise_pump) / 1000.0, settled_at_buffer)
                                : "buffer_enable did not return within 4 us of the exit");
        settle_time -= exit_time;
        check("standby_relock", relocked && settle_time <= 2000.0,
              $sformatf("within 100 ppm and 1 ns %.2f us after exit", settle_time / 1000.0));
        wait_status(LOCKED, 1'b1, 20000.0, locked);
        check("standby_lock_declared", locked, "");
    endtask

    // scale that puts the lock of this ratio at vctrl in its band
    function automatic real scale_for(input int index, input int ratio, input real vctrl);
        return (12.0 + 3.0 * ratio) * FREF / table_hz(index, vctrl);
    endfunction

    task automatic wait_drift(input real timeout, output bit ok, output bit forced_early);
        real start;
        bit value;
        start = $realtime;
        ok = 1'b0;
        forced_early = 1'b0;
        clear_forcing();
        while ($realtime - start < timeout) begin
            status_bit(DRIFT, value);
            if (force_lo || force_hi) forced_early = 1'b1;
            if (value) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    task automatic standby_cycle(input int ratio, input real parked);
        set_control(1'b1, 1'b0, ratio);
        #(parked);
        clear_forcing();
        set_control(1'b0, 1'b0, ratio);
    endtask

    task automatic case_drift_band_change();
        bit ok;
        bit drift;
        bit forced_early;
        bit locked;
        string detail;
        int ratio;
        int start_band;
        real scale;
        real exit_time;
        begin_case("drift_up");

        power_up("tt", 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        ratio = -1;
        for (int r = 3; r >= 0; r--)
            if (calibrated_band[0][r] < 3 && (ratio < 0 || r == 1)) ratio = r;
        if (ratio < 0) begin
            check("drift_up_ratio", 1'b0, "every ratio sits in band 3 at tt, so no band lies above");
            return;
        end
        lock_at(ratio, 40000.0, ok, detail);
        check("drift_up_locks_before", ok, detail);
        start_band = band_of(band);

        scale = scale_for(start_band, ratio, TRIP_HIGH + 0.03);
        fork
            ramp_scale(scale, 40000.0);
            wait_drift(60000.0, drift, forced_early);
        join
        check("drift_up_sets", drift, $sformatf("N%0d band%0d, ring scaled %.3f, vctrl %.3f V",
              12 + 3 * ratio, start_band, scale, v2));
        #(10000.0);
        check("drift_up_waits_for_exit", !forced_early && force_windows == 0 && band_of(band) == start_band,
              $sformatf("%0d forcing windows (%.2f us) while locked, band%0d", force_windows,
                        forced_time / 1000.0, band_of(band)));

        standby_cycle(ratio, 10000.0);
        exit_time = $realtime;
        wait_status(LOCKED, 1'b1, 80000.0, locked);
        check("drift_up_recalibrates_at_exit", forced_time > 20000.0 && forced_time < 40000.0,
              $sformatf("%0d forcing windows (%.2f us) after the exit, two bands take about 28.8 us",
                        force_windows, forced_time / 1000.0));
        check("drift_up_moves_band", band_of(band) == start_band + 1,
              $sformatf("band%0d to band%0d", start_band, band_of(band)));
        status_bit(DRIFT, drift);
        check("drift_up_relocks", locked && !drift, $sformatf("locked %0d %.2f us after exit, drift %0d, vctrl %.3f V",
              locked, ($realtime - exit_time) / 1000.0, drift, v2));

        clear_forcing();
        set_control(1'b0, 1'b0, ratio == 0 ? 1 : ratio - 1);
        #(40000.0);
        check("drift_up_marks_other_ratios", forced_time > 10000.0,
              $sformatf("%0d forcing windows (%.2f us) after selecting N%0d", force_windows,
                        forced_time / 1000.0, ratio == 0 ? 15 : 9 + 3 * ratio));
    endtask

    // set while the status reads locked with the comparator clear
    bit cleared_in_lock = 1'b0;

    always @(negedge ref_clock)
        if (reg_select == STATUS && reg_rdata[LOCKED] && !vc_low && !vc_high) cleared_in_lock = 1'b1;

    task automatic case_drift_keep();
        bit ok;
        bit drift;
        bit forced_early;
        bit locked;
        bit seen;
        string detail;
        int ratio;
        int start_band;
        real scale;
        real exit_time;
        begin_case("drift_keep");

        power_up("tt", 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        ratio = -1;
        for (int r = 3; r >= 0; r--)
            if (calibrated_band[0][r] < 3 && (ratio < 0 || r == 1)) ratio = r;
        if (ratio < 0) begin
            check("drift_keep_ratio", 1'b0, "every ratio sits in band 3 at tt, so no band lies above");
            return;
        end
        lock_at(ratio, 40000.0, ok, detail);
        start_band = band_of(band);
        scale = scale_for(start_band, ratio, TRIP_HIGH + 0.05);

        // a trip that has passed by the time of the exit
        fork
            ramp_scale(scale, 40000.0);
            wait_drift(60000.0, drift, forced_early);
        join
        check("drift_keep_sets", drift, $sformatf("N%0d band%0d, ring scaled %.3f, vctrl %.3f V",
              12 + 3 * ratio, start_band, scale, v2));
        ramp_scale(1.0, 40000.0);

        // The ring is stepped back beyond the trip as the loop closes, so that
        // the comparator is still asserted when lock is declared.
        standby_cycle(ratio, 10000.0);
        exit_time = $realtime;
        while (!pump_enable && $realtime - exit_time < 80000.0) @(negedge ref_clock);
        ring_scale = scale;
        cleared_in_lock = 1'b0;
        wait_status(LOCKED, 1'b1, 40000.0, locked);
        check("drift_keep_keeps_band", force_windows >= 4 && band_of(band) == start_band && locked,
              $sformatf("%0d forcing windows (%.2f us), band%0d, locked %0d, vctrl %.3f V", force_windows,
                        forced_time / 1000.0, band_of(band), locked, v2));

        #(20000.0);
        status_bit(DRIFT, drift);
        status_bit(SEEN_HIGH, seen);
        check("drift_keep_not_rearmed", !drift && seen && !cleared_in_lock,
              $sformatf("drift %0d with vc_high %0d, vctrl %.3f V%s", drift, seen, v2,
                        cleared_in_lock ? ", but the comparator cleared in lock" : ""));
        standby_cycle(ratio, 10000.0);
        wait_status(LOCKED, 1'b1, 20000.0, locked);
        check("drift_keep_exit_stays_clean", force_windows == 0 && locked,
              $sformatf("%0d forcing windows after the exit, locked %0d", force_windows, locked));

        // cleared in lock, then tripped again
        ramp_scale(1.0, 40000.0);
        #(5000.0);
        status_bit(SEEN_HIGH, seen);
        fork
            ramp_scale(scale, 40000.0);
            wait_drift(60000.0, drift, forced_early);
        join
        check("drift_keep_rearmed", drift && !seen, $sformatf("vc_high %0d before the second trip, drift %0d",
              seen, drift));
    endtask

    task automatic case_no_band();
        bit ok;
        bit failed;
        string detail;
        int bands [4];
        int codes [4];
        int previous [4];
        bit any_failed;
        logic [7:0] value;
        logic [7:0] band_value;
        begin_case("no_band");

        // the ring runs at 30% of its table, far below every target
        power_up("tt", 0.3);
        wait_status(READY, 1'b1, 150000.0, ok);
        ok = 1'b1;
        detail = "";
        for (int r = 0; r < 4; r++) begin
            set_control(1'b0, 1'b0, r);
            read_register(STATUS, value);
            read_register(BAND, band_value);
            bands[r] = int'(band_value[1:0]);
            detail = {detail, $sformatf(" N%0d failed %0d band%0d", 12 + 3 * r, value[FAILED], bands[r])};
            if (!value[FAILED] || bands[r] != 1) ok = 1'b0;
        end
        check("no_band_cold_start", ok, detail);

        power_up("tt", 1.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        read_results(previous, codes, any_failed);
        lock_at(0, 40000.0, ok, detail);
        ring_scale = 0.3;
        clear_forcing();
        set_control(1'b0, 1'b1, 0);
        #(1000.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        ok = ok && forced_time > 50000.0;
        detail = $sformatf("forced %.1f us", forced_time / 1000.0);
        for (int r = 0; r < 4; r++) begin
            set_control(1'b0, 1'b0, r);
            read_register(STATUS, value);
            read_register(BAND, band_value);
            bands[r] = int'(band_value[1:0]);
            detail = {detail, $sformatf(" N%0d failed %0d band%0d/%0d", 12 + 3 * r, value[FAILED], bands[r],
                                        previous[r])};
            if (!value[FAILED] || bands[r] != previous[r]) ok = 1'b0;
        end
        check("no_band_recalibration_keeps_bands", ok, detail);

        ring_scale = 1.0;
        set_control(1'b0, 1'b1, 0);
        #(1000.0);
        wait_status(READY, 1'b1, 150000.0, ok);
        lock_at(0, 40000.0, ok, detail);
        check("no_band_recovers", ok, detail);
    endtask

    task automatic case_reset_mid_calibration();
        bit ok;
        bit any_failed;
        string detail;
        int bands [4];
        int codes [4];
        begin_case("reset");

        power_up("tt", 1.0);
        #(30000.0);
        check("reset_during_calibration", force_lo || force_hi, $sformatf("reset %.1f us after power-up, force_lo %0d force_hi %0d",
              ($realtime - power_time) / 1000.0, force_lo, force_hi));
        apply_reset();
        repeat (3) @(negedge ref_clock);
        ok = !force_lo && !force_hi && !pump_enable && !buffer_enable && pfd_reset && hold;
        check("reset_outputs_safe", ok, $sformatf("force_lo %0d force_hi %0d pump %0d buffer %0d pfd_reset %0d hold %0d",
              force_lo, force_hi, pump_enable, buffer_enable, pfd_reset, hold));
        rst_n = 1'b1;
        wait_status(READY, 1'b1, 150000.0, ok);
        read_results(bands, codes, any_failed);
        detail = "";
        for (int r = 0; r < 4; r++) begin
            detail = {detail, $sformatf(" N%0d band%0d/%0d code%0d/%0d", 12 + 3 * r, bands[r],
                      calibrated_band[0][r], codes[r], calibrated_code[0][r])};
            if (bands[r] != calibrated_band[0][r] || codes[r] != calibrated_code[0][r]) ok = 1'b0;
        end
        check("reset_recalibrates", ok && !any_failed, detail);
        lock_at(3, 40000.0, ok, detail);
        check("reset_relocks", ok, detail);
    endtask

    initial begin
        if (!$value$plusargs("tables=%s", table_folder)) begin
            $fatal(1, "no +tables=FOLDER");
        end

        case_cold_start("tt");
        case_cold_start("ss");
        case_cold_start("ff");
        case_hop();
        case_standby();
        case_drift_band_change();
        case_drift_keep();
        case_no_band();
        case_reset_mid_calibration();

        check("forced_pump_off", forced_faults == 0 && forced_cycles > 0,
              $sformatf("%0d of %0d forced cycles with the pump on or the detector released",
                        forced_faults, forced_cycles));
        check("buffer_held_low", buffer_faults == 0,
              $sformatf("%0d cycles with buffer_enable high before lock or during forcing, first at %.2f us",
                        buffer_faults, first_buffer_fault / 1000.0));
        check("no_count_before_startup", startup_faults == 0 && startups > 0,
              $sformatf("%0d of %0d power-ups with fb running before the bias settled", startup_faults, startups));
        check("band_code_valid", band_faults == 0, $sformatf("%0d updates with a band that is not a thermometer code",
              band_faults));
        check("fb_rate", fb_peak <= FB_LIMIT, $sformatf("fb peaked at %.1f MHz", fb_peak / 1.0e6));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
