// d_cosim lists each vector most significant bit first
module chril_cosim(d_in, d_out);
    input wire [15:0] d_in;
    output wire [23:0] d_out;

    wire [7:0] reg_rdata;
    wire [2:0] band;
    wire [2:0] code;
    wire [1:0] m_sel;
    wire pump_enable, ring_enable, buffer_enable, pfd_reset, hold, c1_connect, force_lo, force_hi;

    chril_control control(
        .\ref (d_in[15]),
        .rst_n(d_in[14]),
        .fb(d_in[13]),
        .reg_select(d_in[12:11]),
        .reg_write(d_in[10]),
        .reg_wdata(d_in[9:2]),
        .vc_low(d_in[1]),
        .vc_high(d_in[0]),
        .reg_rdata(reg_rdata),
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

    assign d_out = {reg_rdata, band, code, m_sel, pump_enable, ring_enable, buffer_enable,
                    pfd_reset, hold, c1_connect, force_lo, force_hi};
endmodule
