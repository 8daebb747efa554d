// ref is a SystemVerilog keyword, so the reference clock port is the escaped
// identifier \ref and an instance connects it as .\ref (clock).
module chril_control #(
    parameter int STARTUP_CYCLES = 500,
    parameter int SETTLE_CYCLES = 100,
    parameter int FORCE_CYCLES = 50,
    parameter int BUFFER_DELAY = 92,
    // Trim target scale per estimate bin (128 = 1.0), bin 0 from 0.45 V, 125 mV a
    // bin: the typical ring's secant over its local slope, clamped at 255.
    parameter logic [55:0] TRIM_SCALE = {8'd255, 8'd255, 8'd228, 8'd146, 8'd101, 8'd81, 8'd77}
) (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [1:0] reg_select,
    input  logic       reg_write,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       vc_low,
    input  logic       vc_high,
    output logic [2:0] band,
    output logic [2:0] code,
    output logic [1:0] m_sel,
    output logic       pump_enable,
    output logic       ring_enable,
    output logic       buffer_enable,
    output logic       pfd_reset,
    output logic       hold,
    output logic       c1_connect,
    output logic       force_lo,
    output logic       force_hi
);

    localparam int WINDOW_CYCLES = 256;
    localparam int LOCK_CYCLES = 32;
    localparam int LOCK_WINDOWS = 4;
    localparam int DRIFT_CYCLES = 8;
    localparam int SAMPLE_TIMEOUT = 15;
    localparam int TIMER_BITS = $clog2(STARTUP_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES + FORCE_CYCLES + 64);
    localparam int BUFFER_BITS = $clog2(BUFFER_DELAY + 1);

    // The estimate is x = (T - c0) / (c1 - c0) in units of 1/1024, signed, so
    // the lock voltage is 0.6 V + x * 0.5 V / 1024.
    localparam logic [11:0] X_LOW = 12'd307;      // 0.45 V, as a magnitude below 0.6 V
    localparam logic [11:0] X_HIGH = 12'd1433;    // 1.30 V
    localparam logic [11:0] X_CENTRE = 12'd563;   // 0.875 V
    localparam logic [11:0] X_LADDER = 12'd512;   // 0.85 V, midway between the ladder points
    localparam int TRIM_TARGET = 751;             // 0.733 in units of 1/1024

    typedef enum logic [3:0] {
        START,
        MEASURE,
        ESTIMATE,
        ESTIMATE_WAIT,
        SELECT,
        GAIN_WAIT,
        TRIM,
        STORE,
        FORCE,
        RELEASE,
        RUN,
        STANDBY,
        WAKE
    } state_t;

    function automatic logic [83:0] trim_targets();
        for (int i = 0; i < 7; i++)
            trim_targets[12*i +: 12] = 12'((TRIM_TARGET * int'(TRIM_SCALE[8*i +: 8]) + 64) / 128);
    endfunction

    localparam logic [83:0] TRIM_TARGETS = trim_targets();

    function automatic logic [11:0] locked_count(input logic [1:0] ratio_index);
        return 12'(WINDOW_CYCLES * (12 + 3 * int'(ratio_index)) / 12);
    endfunction

    // reset synchronisers
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge \ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    logic [1:0] fb_reset_sync;
    logic       fb_rst_n;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= 2'b00;
        else fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    assign fb_rst_n = fb_reset_sync[1];

    // fb edge counter and snapshot
    logic        request;
    logic        request_late;
    logic [1:0]  request_sync;
    logic        acknowledge;
    logic [11:0] fb_count;
    logic [11:0] snapshot;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_count <= '0;
            request_sync <= '0;
            acknowledge <= 1'b0;
            snapshot <= '0;
        end else begin
            fb_count <= fb_count + 12'd1;
            request_sync <= {request_sync[0], request_late};
            if (request_sync[1] != acknowledge) begin
                snapshot <= fb_count;
                acknowledge <= request_sync[1];
            end
        end

    // snapshot handshake, ref side
    // A request that fb does not answer within the timeout reads as invalid,
    // and a new request is refused while an old one is still open, so a
    // stopped fb neither hangs the sequencer nor passes a stale snapshot.
    // Requests open when the sequencer stops counting are dropped without a done.
    logic [1:0]  acknowledge_sync;
    logic        sample;
    logic        sample_enable;
    logic        sample_waiting;
    logic [3:0]  sample_timer;
    logic        sample_done;
    logic        sample_valid;
    logic [11:0] sample_value;

    always_ff @(posedge \ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            acknowledge_sync <= '0;
            request <= 1'b0;
            sample_waiting <= 1'b0;
            sample_timer <= '0;
            sample_done <= 1'b0;
            sample_valid <= 1'b0;
            sample_value <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            sample_done <= 1'b0;
            if (!sample_enable) begin
                sample_waiting <= 1'b0;
            end else if (sample) begin
                if (request == acknowledge_sync[1]) begin
                    request <= ~request;
                    sample_waiting <= 1'b1;
                    sample_timer <= '0;
                end else begin
                    sample_waiting <= 1'b0;
                    sample_done <= 1'b1;
                    sample_valid <= 1'b0;
                end
            end else if (sample_waiting) begin
                if (request == acknowledge_sync[1]) begin
                    sample_waiting <= 1'b0;
                    sample_done <= 1'b1;
                    sample_valid <= 1'b1;
                    sample_value <= snapshot;
                end else if (sample_timer == 4'(SAMPLE_TIMEOUT)) begin
                    sample_waiting <= 1'b0;
                    sample_done <= 1'b1;
                    sample_valid <= 1'b0;
                end else begin
                    sample_timer <= sample_timer + 4'd1;
                end
            end
        end

    // In lock fb rises with ref, so a request launched on the rising edge would
    // reach the fb domain a cycle early or late at random and the lock count
    // would wander by one. It is launched on the falling edge instead. This
    // flop takes rst_n directly, which avoids a half-cycle recovery path, and
    // its input stays low until the synchronised reset has been released.
    always_ff @(negedge \ref or negedge rst_n)
        if (!rst_n) request_late <= 1'b0;
        else request_late <= request;

    // window comparator synchronisers
    logic [1:0] low_sync;
    logic [1:0] high_sync;
    logic       low_seen;
    logic       high_seen;

    always_ff @(posedge \ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            low_sync <= '0;
            high_sync <= '0;
        end else begin
            low_sync <= {low_sync[0], vc_low};
            high_sync <= {high_sync[0], vc_high};
        end

    assign low_seen = low_sync[1];
    assign high_seen = high_sync[1];

    // serial divider, quotient = floor(numerator * 1024 / denominator), numerator < 2 * denominator
    logic        divide_start;
    logic [11:0] divide_numerator;
    logic [12:0] divide_denominator;
    logic [13:0] divide_remainder;
    logic [12:0] divide_divisor;
    logic [10:0] quotient;
    logic [3:0]  divide_step;
    logic        divide_busy;
    logic        divide_done;
    logic [13:0] divide_trial;

    assign divide_trial = divide_step == 4'd0 ? divide_remainder : {divide_remainder[12:0], 1'b0};

    always_ff @(posedge \ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            divide_remainder <= '0;
            divide_divisor <= '0;
            quotient <= '0;
            divide_step <= '0;
            divide_busy <= 1'b0;
            divide_done <= 1'b0;
        end else begin
            divide_done <= 1'b0;
            if (divide_start) begin
                divide_remainder <= {2'b00, divide_numerator};
                divide_divisor <= divide_denominator;
                quotient <= '0;
                divide_step <= '0;
                divide_busy <= 1'b1;
            end else if (divide_busy) begin
                if (divide_trial >= {1'b0, divide_divisor}) begin
                    divide_remainder <= divide_trial - {1'b0, divide_divisor};
                    quotient <= {quotient[9:0], 1'b1};
                end else begin
                    divide_remainder <= divide_trial;
                    quotient <= {quotient[9:0], 1'b0};
                end
                divide_step <= divide_step + 4'd1;
                if (divide_step == 4'd10) begin
                    divide_busy <= 1'b0;
                    divide_done <= 1'b1;
                end
            end
        end

    // registers
    logic       standby_request;
    logic       recalibrate_request;
    logic [1:0] ratio;
    logic       manual;
    logic       lost_lock;
    logic       locked;

    // per-ratio results
    logic [1:0]  band_table [4];
    logic [2:0]  code_table [4];
    logic [11:0] estimate_table [4];
    logic [3:0]  failed;
    logic [3:0]  drift_pending;
    logic [3:0]  drift_upward;
    logic [3:0]  drift_armed;

    // per-band counts at 0.6 V and 1.1 V
    logic [11:0] count_low [4];
    logic [11:0] count_high [4];
    logic [3:0]  count_valid;

    // sequencer
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            active_ratio;
    logic [1:0]            active_band;
    logic [1:0]            measure_band;
    logic                  measure_high;
    logic [1:0]            band_first;
    logic [1:0]            band_last;
    logic [1:0]            ratio_first;
    logic [1:0]            ratio_last;
    logic                  drift_calibration;
    logic [11:0]           window_start;
    logic                  window_start_valid;
    logic [1:0]            compute_ratio;
    logic [1:0]            compute_band;
    logic                  compute_negative;
    logic                  best_found;
    logic [1:0]            best_band;
    logic [11:0]           best_distance;
    logic [11:0]           best_estimate;
    logic [13:0]           trim_product;
    logic [13:0]           trim_error;
    logic [11:0]           trim_target;
    logic [3:0]            trim_multiple;
    logic [2:0]            trim_code;
    logic                  clean_exit;
    logic [BUFFER_BITS-1:0] buffer_timer;
    logic                  buffer_on;
    logic [2:0]            lock_run;
    logic [3:0]            drift_timer;

    // estimate of compute_band for compute_ratio
    logic [11:0] span;
    logic [11:0] target;
    logic        below;
    logic [11:0] offset;
    logic        reachable;
    logic [11:0] signed_estimate;
    logic        in_range;
    logic [11:0] distance;
    logic        better;

    assign span = count_high[compute_band] - count_low[compute_band];
    assign target = locked_count(compute_ratio);
    assign below = target < count_low[compute_band];
    assign offset = below ? count_low[compute_band] - target : target - count_low[compute_band];
    assign reachable = count_valid[compute_band]
                       && count_high[compute_band] > count_low[compute_band]
                       && {1'b0, offset} < {span, 1'b0};

    assign signed_estimate = compute_negative ? -{1'b0, quotient} : {1'b0, quotient};
    assign in_range = compute_negative ? {1'b0, quotient} <= X_LOW : {1'b0, quotient} <= X_HIGH;
    assign distance = compute_negative ? {1'b0, quotient} + X_CENTRE
                    : {1'b0, quotient} >= X_CENTRE ? {1'b0, quotient} - X_CENTRE
                    : X_CENTRE - {1'b0, quotient};
    assign better = in_range && (!best_found || distance < best_distance);

    // gain trim
    logic [12:0] bin_offset;
    logic [2:0]  bin;
    logic [13:0] product_error;

    assign bin_offset = {best_estimate[11], best_estimate} + {1'b0, X_LOW};
    assign bin = bin_offset[10:8];
    assign product_error = trim_product >= {2'b00, trim_target} ? trim_product - {2'b00, trim_target}
                                                                  : {2'b00, trim_target} - trim_product;

    // lock window
    logic [11:0] window_count;
    logic        window_exact;
    logic        window_near;

    assign window_count = sample_value - window_start;
    assign window_exact = window_start_valid && sample_valid && window_count == 12'(LOCK_CYCLES);
    assign window_near = window_start_valid && sample_valid
                         && (window_count == 12'(LOCK_CYCLES - 1) || window_count == 12'(LOCK_CYCLES + 1));

    // drift bands for the ratio in the control register
    logic       wanted_pending;
    logic       wanted_upward;
    logic [1:0] wanted_band;
    logic       has_neighbour;
    logic [1:0] drift_first;
    logic [1:0] drift_last;

    assign wanted_pending = drift_pending[ratio];
    assign wanted_upward = drift_upward[ratio];
    assign wanted_band = band_table[ratio];
    assign has_neighbour = wanted_upward ? wanted_band != 2'd3 : wanted_band != 2'd0;
    assign drift_first = has_neighbour && !wanted_upward ? wanted_band - 2'd1 : wanted_band;
    assign drift_last = has_neighbour && wanted_upward ? wanted_band + 2'd1 : wanted_band;

    // divider operands, estimate or gain
    assign divide_start = (state == ESTIMATE && reachable) || (state == SELECT && best_found);
    assign divide_numerator = state == ESTIMATE ? offset : span;
    assign divide_denominator = state == ESTIMATE ? {1'b0, span}
                              : {1'b0, count_high[compute_band]} + {1'b0, count_low[compute_band]};

    // window edges
    assign sample_enable = state == MEASURE || state == RUN;
    assign sample = (state == MEASURE && (timer == TIMER_BITS'(SETTLE_CYCLES)
                                          || timer == TIMER_BITS'(SETTLE_CYCLES + WINDOW_CYCLES)))
                 || (state == RUN && timer == '0);

    // entries to calibration and forcing
    logic startup_done;
    logic woken;
    logic leave_run;
    logic begin_full;
    logic begin_drift;
    logic begin_force;

    assign startup_done = state == START && timer == TIMER_BITS'(STARTUP_CYCLES - 1);
    assign woken = state == WAKE && timer == TIMER_BITS'(1);
    assign leave_run = state == RUN && !standby_request;
    assign begin_full = startup_done || ((leave_run || woken) && recalibrate_request);
    assign begin_drift = !recalibrate_request && wanted_pending
                         && ((leave_run && ratio != active_ratio) || woken);
    assign begin_force = !recalibrate_request && !wanted_pending && (leave_run || woken)
                         && wanted_band != active_band;

    always_ff @(posedge \ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state <= START;
            timer <= '0;
            active_ratio <= 2'd0;
            active_band <= 2'd1;
            measure_band <= 2'd0;
            measure_high <= 1'b0;
            band_first <= 2'd0;
            band_last <= 2'd3;
            ratio_first <= 2'd0;
            ratio_last <= 2'd3;
            drift_calibration <= 1'b0;
            window_start <= '0;
            window_start_valid <= 1'b0;
            compute_ratio <= 2'd0;
            compute_band <= 2'd0;
            compute_negative <= 1'b0;
            best_found <= 1'b0;
            best_band <= 2'd0;
            best_distance <= '0;
            best_estimate <= '0;
            trim_product <= '0;
            trim_error <= '0;
            trim_target <= '0;
            trim_multiple <= '0;
            trim_code <= '0;
            clean_exit <= 1'b0;
            buffer_timer <= '0;
            buffer_on <= 1'b0;
            lock_run <= '0;
            locked <= 1'b0;
            lost_lock <= 1'b0;
            drift_timer <= '0;
            standby_request <= 1'b0;
            recalibrate_request <= 1'b0;
            ratio <= 2'd0;
            manual <= 1'b0;
            failed <= '0;
            drift_pending <= '0;
            drift_upward <= '0;
            drift_armed <= '1;
            count_valid <= '0;
            for (int i = 0; i < 4; i++) begin
                band_table[i] <= 2'd1;
                code_table[i] <= 3'd4;
                estimate_table[i] <= X_CENTRE;
                count_low[i] <= '0;
                count_high[i] <= '0;
            end
        end else begin
            // register writes
            if (reg_write) begin
                case (reg_select)
                    2'd0: begin
                        standby_request <= reg_wdata[0];
                        if (reg_wdata[1]) recalibrate_request <= 1'b1;
                        ratio <= reg_wdata[3:2];
                        manual <= reg_wdata[4];
                    end
                    2'd1: if (manual) band_table[ratio] <= reg_wdata[1:0];
                    2'd2: if (manual) code_table[ratio] <= reg_wdata[2:0];
                    2'd3: if (reg_wdata[2]) lost_lock <= 1'b0;
                endcase
            end

            case (state)
                // wait for bias and ring bias
                START: timer <= timer + 1'b1;

                // count fb at one forced point
                // Only dones that follow this window's own requests are taken,
                // because a request from the closed loop may still be open.
                MEASURE: begin
                    timer <= timer + 1'b1;
                    if (sample_done && timer > TIMER_BITS'(SETTLE_CYCLES)
                        && timer <= TIMER_BITS'(SETTLE_CYCLES + WINDOW_CYCLES)) begin
                        window_start <= sample_value;
                        window_start_valid <= sample_valid;
                    end
                    if (sample_done && timer > TIMER_BITS'(SETTLE_CYCLES + WINDOW_CYCLES)) begin
                        timer <= '0;
                        measure_high <= !measure_high;
                        if (measure_high) begin
                            count_high[measure_band] <= window_count;
                            count_valid[measure_band] <= count_valid[measure_band] && sample_valid
                                                         && window_start_valid;
                            if (measure_band == band_last) begin
                                state <= ESTIMATE;
                                compute_ratio <= ratio_first;
                                compute_band <= band_first;
                                best_found <= 1'b0;
                            end else begin
                                measure_band <= measure_band + 2'd1;
                            end
                        end else begin
                            count_low[measure_band] <= window_count;
                            count_valid[measure_band] <= sample_valid && window_start_valid;
                        end
                    end
                end

                // lock-voltage estimate of each measured band
                ESTIMATE: begin
                    if (reachable) begin
                        compute_negative <= below;
                        state <= ESTIMATE_WAIT;
                    end else if (compute_band == band_last) begin
                        state <= SELECT;
                        compute_band <= best_band;
                    end else begin
                        compute_band <= compute_band + 2'd1;
                    end
                end

                ESTIMATE_WAIT: begin
                    if (divide_done) begin
                        if (better) begin
                            best_found <= 1'b1;
                            best_band <= compute_band;
                            best_distance <= distance;
                            best_estimate <= signed_estimate;
                        end
                        if (compute_band == band_last) begin
                            state <= SELECT;
                            if (!better) compute_band <= best_band;
                        end else begin
                            compute_band <= compute_band + 2'd1;
                            state <= ESTIMATE;
                        end
                    end
                end

                // gain (c1 - c0) / (c1 + c0) of the chosen band, now in compute_band
                SELECT: begin
                    if (best_found) state <= GAIN_WAIT;
                    else state <= STORE;
                end

                GAIN_WAIT: begin
                    trim_target <= TRIM_TARGETS[12*bin +: 12];
                    if (divide_done) begin
                        trim_product <= {3'b000, quotient};
                        trim_multiple <= 4'd1;
                        trim_code <= 3'd0;
                        trim_error <= '1;
                        state <= TRIM;
                    end
                end

                // code whose (1 + code) * gain lies nearest the target, the quotient holding the gain
                TRIM: begin
                    if (product_error < trim_error) begin
                        trim_error <= product_error;
                        trim_code <= 3'(trim_multiple - 4'd1);
                    end
                    trim_product <= trim_product + {3'b000, quotient};
                    trim_multiple <= trim_multiple + 4'd1;
                    if (trim_multiple == 4'd8) state <= STORE;
                end

                // manual mode keeps the written band and code
                STORE: begin
                    failed[compute_ratio] <= !best_found;
                    if (best_found && !manual) begin
                        band_table[compute_ratio] <= best_band;
                        code_table[compute_ratio] <= trim_code;
                        estimate_table[compute_ratio] <= best_estimate;
                    end
                    if (drift_calibration) begin
                        drift_pending[compute_ratio] <= 1'b0;
                        drift_armed[compute_ratio] <= best_found && !manual
                                                      && best_band != band_table[compute_ratio];
                    end
                    if (compute_ratio == ratio_last) begin
                        state <= FORCE;
                        timer <= '0;
                        clean_exit <= 1'b0;
                        if (!drift_calibration) begin
                            drift_pending <= '0;
                            drift_armed <= '1;
                        end
                    end else begin
                        compute_ratio <= compute_ratio + 2'd1;
                        compute_band <= band_first;
                        best_found <= 1'b0;
                        state <= ESTIMATE;
                    end
                end

                // vctrl parked at the ladder point nearer the estimate
                FORCE: begin
                    active_band <= band_table[active_ratio];
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(FORCE_CYCLES - 1)) state <= RELEASE;
                end

                // dividers and detector released, pump follows on the next edge
                RELEASE: begin
                    state <= RUN;
                    timer <= '0;
                    buffer_timer <= '0;
                    buffer_on <= 1'b0;
                    lock_run <= '0;
                    locked <= 1'b0;
                    drift_timer <= '0;
                    window_start_valid <= 1'b0;
                end

                RUN: begin
                    timer <= timer == TIMER_BITS'(LOCK_CYCLES - 1) ? '0 : timer + 1'b1;

                    // lock detector
                    if (sample_done) begin
                        window_start <= sample_value;
                        window_start_valid <= sample_valid;
                        if (window_exact) begin
                            if (!locked) begin
                                lock_run <= lock_run + 3'd1;
                                if (lock_run == 3'(LOCK_WINDOWS - 1)) begin
                                    locked <= 1'b1;
                                    buffer_on <= 1'b1;
                                end
                            end
                        end else if (window_start_valid) begin
                            lock_run <= '0;
                            if (locked && !window_near) begin
                                locked <= 1'b0;
                                lost_lock <= 1'b1;
                            end
                        end
                    end

                    // clk_out after a clean standby exit
                    if (clean_exit && !buffer_on) begin
                        buffer_timer <= buffer_timer + 1'b1;
                        if (buffer_timer == BUFFER_BITS'(BUFFER_DELAY - 1)) buffer_on <= 1'b1;
                    end

                    // drift monitor
                    if (locked && drift_armed[active_ratio] && !drift_pending[active_ratio]
                        && (low_seen || high_seen)) begin
                        drift_timer <= drift_timer + 4'd1;
                        if (drift_timer == 4'(DRIFT_CYCLES - 1)) begin
                            drift_pending <= '1;
                            drift_upward <= {4{high_seen}};
                        end
                    end else begin
                        drift_timer <= '0;
                    end
                    if (locked && !low_seen && !high_seen && !drift_pending[active_ratio])
                        drift_armed[active_ratio] <= 1'b1;

                    // hop with the same band, m_sel and code only
                    if (standby_request) begin
                        state <= STANDBY;
                        locked <= 1'b0;
                        buffer_on <= 1'b0;
                    end else if (ratio != active_ratio) begin
                        active_ratio <= ratio;
                        locked <= 1'b0;
                        lock_run <= '0;
                        drift_timer <= '0;
                    end
                end

                // parked with band, code and C1 kept
                STANDBY: begin
                    timer <= '0;
                    if (!standby_request) state <= WAKE;
                end

                // ring and C1 back for two cycles before the dividers are released
                WAKE: begin
                    timer <= timer + 1'b1;
                    if (woken) begin
                        active_ratio <= ratio;
                        clean_exit <= ratio == active_ratio;
                        state <= RELEASE;
                    end
                end

                default: state <= START;
            endcase

            if (begin_full || begin_drift) begin
                state <= MEASURE;
                timer <= '0;
                locked <= 1'b0;
                buffer_on <= 1'b0;
                active_ratio <= ratio;
                drift_calibration <= begin_drift;
                band_first <= begin_drift ? drift_first : 2'd0;
                band_last <= begin_drift ? drift_last : 2'd3;
                ratio_first <= begin_drift ? ratio : 2'd0;
                ratio_last <= begin_drift ? ratio : 2'd3;
                measure_band <= begin_drift ? drift_first : 2'd0;
                measure_high <= 1'b0;
                count_valid <= '0;
                if (begin_full) recalibrate_request <= 1'b0;
            end else if (begin_force) begin
                state <= FORCE;
                timer <= '0;
                locked <= 1'b0;
                buffer_on <= 1'b0;
                active_ratio <= ratio;
                clean_exit <= 1'b0;
            end
        end

    // outputs, registered from the sequencer state
    logic [1:0] band_index;
    logic       ladder_low;

    assign band_index = state == START || state == MEASURE ? measure_band : active_band;
    assign ladder_low = $signed(estimate_table[active_ratio]) < $signed(X_LADDER);

    always_ff @(posedge \ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            band <= 3'b000;
            code <= 3'd4;
            m_sel <= 2'd0;
            pump_enable <= 1'b0;
            ring_enable <= 1'b0;
            buffer_enable <= 1'b0;
            pfd_reset <= 1'b1;
            hold <= 1'b1;
            c1_connect <= 1'b1;
            force_lo <= 1'b0;
            force_hi <= 1'b0;
        end else begin
            band <= {band_index == 2'd3, band_index >= 2'd2, band_index != 2'd0};
            code <= code_table[active_ratio];
            m_sel <= state == START || state == MEASURE ? 2'd0 : active_ratio;
            pump_enable <= state == RUN;
            ring_enable <= state != STANDBY;
            buffer_enable <= state == RUN && buffer_on;
            pfd_reset <= state != RELEASE && state != RUN;
            hold <= state == START || state == FORCE || state == STANDBY || state == WAKE;
            c1_connect <= state != STANDBY;
            force_lo <= state == START || (state == MEASURE && !measure_high) || (state == FORCE && ladder_low);
            force_hi <= (state == MEASURE && measure_high) || (state == FORCE && !ladder_low);
        end

    // register read
    always_comb begin
        case (reg_select)
            2'd0: reg_rdata = {3'b000, manual, ratio, recalibrate_request, standby_request};
            2'd1: reg_rdata = {6'b000000, band_table[ratio]};
            2'd2: reg_rdata = {5'b00000, code_table[ratio]};
            default: reg_rdata = {1'b0, high_seen, low_seen, drift_pending[ratio], failed[ratio],
                                  lost_lock, locked, state == RUN || state == STANDBY};
        endcase
    end

    // bits with no use
    logic unused;

    assign unused = ^{reg_wdata[7:5], bin_offset[12:11], bin_offset[7:0]};

endmodule
