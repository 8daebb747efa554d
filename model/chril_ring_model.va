`include "disciplines.vams"
`include "constants.vams"

module chril_ring_model(vctrl, temp, band2, band1, band0, enable, out, freq, lag, phase);
    inout vctrl, temp, band2, band1, band0, enable, out, freq, lag, phase;
    electrical vctrl, temp, band2, band1, band0, enable, out, freq, lag, phase;

    // ln f = c0 + c1 x + c2 x^2 + c3 x^3 with x = vlag - centre, per band at -40, 27 and 125 C
    parameter real centre = 0.875;
    parameter real low = 0.5;
    parameter real high = 1.40;
    parameter real tau = 1e-9 from (0:inf);
    parameter real vdd = 1.8;
    parameter real sharpness = 40;

    // with edge_after > 0 a time point is placed edge_after past every rising crossing of out,
    // in steps of at most edge_step
    parameter real edge_after = 0 from [0:inf);
    parameter real edge_step = 1e-9 from (0:inf);

    // change of the ring-to-fb latency from its room value at -40 and 125 C
    parameter real delay_cold = 0;
    parameter real delay_hot = 0;

    // ln f on top of the tuning from warm_start, when the dividers leave hold,
    // warm_offset + warm_slope (vlag - warm_centre) + sum of warm_k (1 - exp(-t / warm_k_tau))
    parameter real warm_start = 0;
    parameter real warm_offset = 0;
    parameter real warm_slope = 0;
    parameter real warm_centre = 0.875;
    parameter real warm_fast = 0;
    parameter real warm_fast_tau = 10e-9 from (0:inf);
    parameter real warm_slow = 0;
    parameter real warm_slow_tau = 300e-9 from (0:inf);

    parameter real b0_cold_c0 = 20.0; parameter real b0_cold_c1 = 1.0; parameter real b0_cold_c2 = 0; parameter real b0_cold_c3 = 0;
    parameter real b0_room_c0 = 20.0; parameter real b0_room_c1 = 1.0; parameter real b0_room_c2 = 0; parameter real b0_room_c3 = 0;
    parameter real b0_hot_c0 = 20.0;  parameter real b0_hot_c1 = 1.0;  parameter real b0_hot_c2 = 0;  parameter real b0_hot_c3 = 0;
    parameter real b1_cold_c0 = 20.3; parameter real b1_cold_c1 = 1.0; parameter real b1_cold_c2 = 0; parameter real b1_cold_c3 = 0;
    parameter real b1_room_c0 = 20.3; parameter real b1_room_c1 = 1.0; parameter real b1_room_c2 = 0; parameter real b1_room_c3 = 0;
    parameter real b1_hot_c0 = 20.3;  parameter real b1_hot_c1 = 1.0;  parameter real b1_hot_c2 = 0;  parameter real b1_hot_c3 = 0;
    parameter real b2_cold_c0 = 20.6; parameter real b2_cold_c1 = 1.0; parameter real b2_cold_c2 = 0; parameter real b2_cold_c3 = 0;
    parameter real b2_room_c0 = 20.6; parameter real b2_room_c1 = 1.0; parameter real b2_room_c2 = 0; parameter real b2_room_c3 = 0;
    parameter real b2_hot_c0 = 20.6;  parameter real b2_hot_c1 = 1.0;  parameter real b2_hot_c2 = 0;  parameter real b2_hot_c3 = 0;
    parameter real b3_cold_c0 = 20.9; parameter real b3_cold_c1 = 1.0; parameter real b3_cold_c2 = 0; parameter real b3_cold_c3 = 0;
    parameter real b3_room_c0 = 20.9; parameter real b3_room_c1 = 1.0; parameter real b3_room_c2 = 0; parameter real b3_room_c3 = 0;
    parameter real b3_hot_c0 = 20.9;  parameter real b3_hot_c1 = 1.0;  parameter real b3_hot_c2 = 0;  parameter real b3_hot_c3 = 0;

    // warming states, 0 at a cold start (uic) and 1 after a long run
    electrical warm_fast_state, warm_slow_state;

    integer whole;
    real cycle, ahead, behind, x, span_point, lnf, slope, f, t, weight_cold, weight_room, weight_hot, bits, delay, running;
    real c0, c1, c2, c3;

    analog begin
        // temperature weights, clamped to the fitted range
        t = V(temp);
        if (t < -40) t = -40;
        if (t > 125) t = 125;
        if (t < 27) begin
            weight_cold = (27 - t) / 67;
            weight_room = 1 - weight_cold;
            weight_hot = 0;
        end else begin
            weight_cold = 0;
            weight_hot = (t - 27) / 98;
            weight_room = 1 - weight_hot;
        end

        // band from the thermometer bits
        bits = (V(band0) > vdd / 2) + (V(band1) > vdd / 2) + (V(band2) > vdd / 2);
        if (bits < 0.5) begin
            c0 = weight_cold * b0_cold_c0 + weight_room * b0_room_c0 + weight_hot * b0_hot_c0;
            c1 = weight_cold * b0_cold_c1 + weight_room * b0_room_c1 + weight_hot * b0_hot_c1;
            c2 = weight_cold * b0_cold_c2 + weight_room * b0_room_c2 + weight_hot * b0_hot_c2;
            c3 = weight_cold * b0_cold_c3 + weight_room * b0_room_c3 + weight_hot * b0_hot_c3;
        end else if (bits < 1.5) begin
            c0 = weight_cold * b1_cold_c0 + weight_room * b1_room_c0 + weight_hot * b1_hot_c0;
            c1 = weight_cold * b1_cold_c1 + weight_room * b1_room_c1 + weight_hot * b1_hot_c1;
            c2 = weight_cold * b1_cold_c2 + weight_room * b1_room_c2 + weight_hot * b1_hot_c2;
            c3 = weight_cold * b1_cold_c3 + weight_room * b1_room_c3 + weight_hot * b1_hot_c3;
        end else if (bits < 2.5) begin
            c0 = weight_cold * b2_cold_c0 + weight_room * b2_room_c0 + weight_hot * b2_hot_c0;
            c1 = weight_cold * b2_cold_c1 + weight_room * b2_room_c1 + weight_hot * b2_hot_c1;
            c2 = weight_cold * b2_cold_c2 + weight_room * b2_room_c2 + weight_hot * b2_hot_c2;
            c3 = weight_cold * b2_cold_c3 + weight_room * b2_room_c3 + weight_hot * b2_hot_c3;
        end else begin
            c0 = weight_cold * b3_cold_c0 + weight_room * b3_room_c0 + weight_hot * b3_hot_c0;
            c1 = weight_cold * b3_cold_c1 + weight_room * b3_room_c1 + weight_hot * b3_hot_c1;
            c2 = weight_cold * b3_cold_c2 + weight_room * b3_room_c2 + weight_hot * b3_hot_c2;
            c3 = weight_cold * b3_cold_c3 + weight_room * b3_room_c3 + weight_hot * b3_hot_c3;
        end

        // vctrl to frequency pole
        I(lag) <+ V(lag) - V(vctrl) + tau * ddt(V(lag));

        // warming after release
        running = V(enable) > vdd / 2 && $abstime >= warm_start;
        I(warm_fast_state) <+ V(warm_fast_state) - running + warm_fast_tau * ddt(V(warm_fast_state));
        I(warm_slow_state) <+ V(warm_slow_state) - running + warm_slow_tau * ddt(V(warm_slow_state));

        // the cubic is continued by its tangent outside the measured span
        x = V(lag);
        span_point = x;
        if (x < low) span_point = low;
        if (x > high) span_point = high;
        span_point = span_point - centre;
        lnf = c0 + span_point * (c1 + span_point * (c2 + span_point * c3));
        slope = c1 + span_point * (2 * c2 + span_point * 3 * c3);
        lnf = lnf + slope * (x - centre - span_point);
        lnf = lnf + warm_offset + warm_slope * (x - warm_centre) + warm_fast * V(warm_fast_state) + warm_slow * V(warm_slow_state);
        f = exp(lnf);
        if (V(enable) < vdd / 2) f = 0;

        // phase in cycles, started with uic and no leak
        I(phase) <+ 1e-12 * (ddt(V(phase)) - f);

        // XSPICE delays are fixed, so out lags the phase by the latency's change with temperature
        delay = weight_cold * delay_cold + weight_hot * delay_hot;
        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * (V(phase) - f * delay))));
        V(freq) <+ f * 1e-9;

        // the time point lands past the output's rc and threshold, and never in between
        if (edge_after > 0 && f > 0) begin
            cycle = V(phase) - f * delay;
            // a real assigned to an integer is rounded to the nearest
            whole = cycle;
            ahead = (whole - cycle) / f;
            if (ahead < 0) ahead = ahead + 1 / f;
            behind = 1 / f - ahead;
            if (behind < edge_after - 0.1e-12) begin
                $bound_step(edge_after - behind);
            end else begin
                whole = (ahead + edge_after) / edge_step + 0.5;
                $bound_step((ahead + edge_after) / whole);
            end
        end
    end
endmodule
