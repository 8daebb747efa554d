.subckt chril_analog vdd vss ref fb clk_out vctrl vc_low vc_high
+ band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi

Xbias vdd vss ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd vss ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd vss up up_b dn dn_b code2 code1 code0 pump_enable ib_pump vctrl chril_pump
Xfilter vdd vss vctrl c1_connect force_lo force_hi vref chril_filter
Xring vdd vss vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xwindow vdd vss vctrl vref ib_window vc_low vc_high chril_window
Xdivide3 vdd vss ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Xcounter vdd vss out3 m_sel1 m_sel0 hold fb chril_counter
Xbuffer vdd vss ring_out buffer_enable clk_out chril_buffer

* estimated wires between blocks
Cwire_vctrl vctrl vss 20f
Cwire_ring_out ring_out vss 15f
Cwire_out3 out3 vss 10f
Cwire_fb fb vss 10f
Cwire_ref ref vss 10f
Cwire_up up vss 5f
Cwire_up_b up_b vss 5f
Cwire_dn dn vss 5f
Cwire_dn_b dn_b vss 5f
Cwire_bias_p bias_p vss 10f
Cwire_bias_n bias_n vss 10f
Cwire_ib_pump ib_pump vss 10f
Cwire_ib_ring ib_ring vss 10f
Cwire_ib_window ib_window vss 10f
Cwire_vref vref vss 10f

.ends chril_analog
