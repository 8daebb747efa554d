`timescale 1ps / 1ps

module chril_control_reset_tb;

    localparam real REF_PERIOD = 20000.0;
    localparam int OUTPUT_BITS = 24;

    logic       reference = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic [1:0] sweep_select = 2'd0;
    logic [1:0] write_select = 2'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_wdata = 8'd0;
    logic       vc_low = 1'b0;
    logic       vc_high = 1'b0;

    wire [1:0] reg_select;
    wire [7:0] reg_rdata;
    wire [2:0] band;
    wire [2:0] code;
    wire [1:0] m_sel;
    wire       pump_enable;
    wire       ring_enable;
    wire       buffer_enable;
    wire       pfd_reset;
    wire       hold;
    wire       c1_connect;
    wire       force_lo;
    wire       force_hi;

    chril_control dut (
        .\ref (reference),
        .rst_n,
        .fb,
        .reg_select,
        .reg_write,
        .reg_wdata,
        .reg_rdata,
        .vc_low,
        .vc_high,
        .band,
        .code,
        .m_sel,
        .pump_enable,
        .ring_enable,
        .buffer_enable,
        .pfd_reset,
        .hold,
        .c1_connect,
        .force_lo,
        .force_hi
    );

    always #(REF_PERIOD / 2) reference = ~reference;

    // ring and loop, log-linear bands of the typical corner
    real vctrl = 0.6;
    real ring_period;
    logic ring = 1'b0;

    function automatic real ring_frequency(input logic [2:0] thermometer, input real volts);
        int steps;
        steps = int'(thermometer[0]) + int'(thermometer[1]) + int'(thermometer[2]);
        return 420.0e6 * (1.3 ** steps) * $exp(0.589 * (volts - 0.4));
    endfunction

    function automatic real lock_voltage(input logic [2:0] thermometer, input logic [1:0] ratio);
        return 0.4 + $ln(50.0e6 * (12 + 3 * int'(ratio)) / ring_frequency(thermometer, 0.4)) / 0.589;
    endfunction

    always @(posedge reference) begin
        if (force_lo === 1'b1) vctrl = 0.6;
        else if (force_hi === 1'b1) vctrl = 1.1;
        else if (pump_enable === 1'b1 && pfd_reset === 1'b0 && !$isunknown({band, m_sel}))
            vctrl = vctrl + 0.05 * (lock_voltage(band, m_sel) - vctrl);
    end

    // An unknown band or enable stops the ring, so X never reaches the delay below.
    initial forever begin
        if (ring_enable !== 1'b1 || $isunknown(band)) begin
            ring = 1'b0;
            #1000;
        end else begin
            ring_period = 1.0e12 / ring_frequency(band, vctrl);
            #(ring_period / 2.0) ring = ~ring;
        end
    end

    // behavioural divide by 12 + 3 * m_sel, held at zero by hold
    int divide_count = 0;
    int divide_ratio;

    always @(posedge ring or posedge hold) begin
        if (hold !== 1'b0 || $isunknown(m_sel)) begin
            divide_count <= 0;
            fb <= 1'b0;
        end else begin
            divide_ratio = 12 + 3 * int'(m_sel);
            divide_count <= divide_count >= divide_ratio - 1 ? 0 : divide_count + 1;
            fb <= divide_count < divide_ratio / 2;
        end
    end

    // unknown outputs, sampled mid-cycle once reset is released
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int samples = 0;
    bit checking = 1'b0;

    assign outputs = {reg_rdata, band, code, m_sel, pump_enable, ring_enable, buffer_enable,
                      pfd_reset, hold, c1_connect, force_lo, force_hi};

    function automatic string output_name(input int index);
        string single [8] = '{"force_hi", "force_lo", "c1_connect", "hold", "pfd_reset",
                              "buffer_enable", "ring_enable", "pump_enable"};
        if (index < 8) return single[index];
        if (index < 10) return $sformatf("m_sel[%0d]", index - 8);
        if (index < 13) return $sformatf("code[%0d]", index - 10);
        if (index < 16) return $sformatf("band[%0d]", index - 13);
        return $sformatf("reg_rdata[%0d]", index - 16);
    endfunction

    always @(negedge reference) begin
        if (checking && rst_n === 1'b1) begin
            samples++;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                    seen_unknown[i] = 1'b1;
                    $display("unknown %s at %0.3f us", output_name(i), $realtime / 1.0e6);
                end
        end
    end

    // register reads sweep every address
    always @(negedge reference) sweep_select <= sweep_select + 2'd1;

    assign reg_select = reg_write ? write_select : sweep_select;

    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        @(negedge reference);
        write_select = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge reference);
        reg_write = 1'b0;
    endtask

    int resets = 0;

    // Reset is asserted and released away from the ref edges on purpose.
    task automatic pulse_reset(input string stage);
        #3300;
        rst_n = 1'b0;
        resets++;
        $display("reset %s at %0.3f us", stage, $realtime / 1.0e6);
        repeat (3) @(posedge reference);
        #7100;
        rst_n = 1'b1;
    endtask

    function automatic logic watched(input int which);
        case (which)
            0: return buffer_enable;
            1: return force_hi;
            2: return ring_enable;
            default: return hold;
        endcase
    endfunction

    task automatic wait_for(input string stage, input int which, input logic level, input real limit_us);
        real started;
        started = $realtime;
        while (watched(which) !== level) begin
            @(negedge reference);
            if ($realtime - started > limit_us * 1.0e6) begin
                $display("stage %s not reached", stage);
                $display("unknown_outputs unmeasured");
                $finish;
            end
        end
        $display("stage %s at %0.3f us", stage, $realtime / 1.0e6);
    endtask

    initial begin
        // power-up
        #1000;
        rst_n = 1'b0;
        resets++;
        $display("reset power_up at %0.3f us", $realtime / 1.0e6);
        #2000000;
        rst_n = 1'b1;
        checking = 1'b1;

        // mid-calibration
        wait_for("calibration", 1, 1'b1, 40.0);
        repeat (200) @(posedge reference);
        pulse_reset("calibration");
        wait_for("lock_after_calibration", 0, 1'b1, 200.0);

        // standby
        write_register(2'd0, 8'h01);
        wait_for("standby", 2, 1'b0, 2.0);
        repeat (100) @(posedge reference);
        pulse_reset("standby");
        wait_for("lock_after_standby", 0, 1'b1, 200.0);

        // mid-hop, 600 to 1050 MHz, which changes the band
        write_register(2'd0, 8'h0c);
        wait_for("hop", 3, 1'b1, 2.0);
        repeat (20) @(posedge reference);
        pulse_reset("hop");
        wait_for("lock_after_hop", 0, 1'b1, 200.0);

        repeat (50) @(posedge reference);
        $display("resets %0d", resets);
        $display("samples %0d", samples);
        $display("unknown_outputs %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
