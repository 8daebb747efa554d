* the fitted .param values and the oscillator's .model line come from the run folder

* control bridges
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20p t_fall=20p)
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abands [band2 band1 band0 ring_enable] [band2_a band1_a band0_a ring_enable_a] to_analog
acodes [code2 code1 code0 pump_enable c1_connect force_lo force_hi] [code2_u code1_u code0_u pump_enable_u c1_connect_u force_lo_u force_hi_u] to_unit

* oscillator
nring vctrl temp band2_a band1_a band0_a ring_enable_a ring_source ring_frequency ring_lag ring_phase ring_oscillator
* the rc gives the edges a truncation error, so the time step closes in on every crossing
rring ring_source ring 200
cring ring 0 10f
aring [ring] [ring_d] to_digital

* divide-by-3, high for two ring cycles
.model divide3_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model divide3_next0 d_lut(table_values="1100" rise_delay=1p fall_delay=1p input_load=1e-15)
.model divide3_next1 d_lut(table_values="0100" rise_delay=1p fall_delay=1p input_load=1e-15)
adivide3_lut0 [divide3_q0 divide3_q1] divide3_d0 divide3_next0
adivide3_lut1 [divide3_q0 divide3_q1] divide3_d1 divide3_next1
adivide3_q0 divide3_d0 ring_d null hold divide3_q0 null divide3_flop
adivide3_q1 divide3_d1 ring_d null hold divide3_q1 null divide3_flop

* the fitted latency can exceed a ring period at ss, which a flop's own clock delay drops,
* so it is a line of four buffers, each shorter than out3's low time
.model divide3_quarter d_buffer(rise_delay={divide3_latency/4 - 2.5p} fall_delay={divide3_latency/4 - 2.5p} input_load=1e-15)
adivide3_line1 divide3_q0 divide3_line1 divide3_quarter
adivide3_line2 divide3_line1 divide3_line2 divide3_quarter
adivide3_line3 divide3_line2 divide3_line3 divide3_quarter
adivide3_line4 divide3_line3 divide3_out divide3_quarter

* counter, divide by 4 + m_sel, fb high in state 0
* a smaller m_sel wraps the count at once, where the transistor counter waits for its terminal count
.model counter_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model fb_flop d_dff(clk_delay={counter_latency} set_delay={counter_latency} reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model counter_next0 d_lut(table_values="10100000101000001010100010101000" rise_delay=1p fall_delay=1p input_load=1e-15)
.model counter_next1 d_lut(table_values="01100000011000000110000001100100" rise_delay=1p fall_delay=1p input_load=1e-15)
.model counter_next2 d_lut(table_values="00000000000100000001100000011100" rise_delay=1p fall_delay=1p input_load=1e-15)
.model counter_fb d_lut(table_values="00011111000011110000011100000011" rise_delay=1p fall_delay=1p input_load=1e-15)
acounter_lut0 [counter_q0 counter_q1 counter_q2 m_sel0 m_sel1] counter_d0 counter_next0
acounter_lut1 [counter_q0 counter_q1 counter_q2 m_sel0 m_sel1] counter_d1 counter_next1
acounter_lut2 [counter_q0 counter_q1 counter_q2 m_sel0 m_sel1] counter_d2 counter_next2
acounter_lutfb [counter_q0 counter_q1 counter_q2 m_sel0 m_sel1] counter_dfb counter_fb
acounter_q0 counter_d0 divide3_out null hold counter_q0 null counter_flop
acounter_q1 counter_d1 divide3_out null hold counter_q1 null counter_flop
acounter_q2 counter_d2 divide3_out null hold counter_q2 null counter_flop
acounter_fb counter_dfb divide3_out null hold fb_d null fb_flop

* phase detector
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model pfd_and d_and(rise_delay={pfd_reset_delay} fall_delay=20p input_load=1e-15)
.model pfd_or d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
apfd_one pfd_one pfd_high
.model pfd_high d_pullup(load=1e-15)
apfd_up pfd_one ref_d null pfd_clear up null pfd_flop
apfd_dn pfd_one fb_d null pfd_clear dn null pfd_flop
apfd_both [up dn] pfd_both pfd_and
apfd_clear [pfd_both pfd_reset] pfd_clear pfd_or

* charge pump, measured current of each code
apump [up dn] [up_u dn_u] to_unit
ecode code_value 0 value = {4*v(code2_u) + 2*v(code1_u) + v(code0_u)}
bup_scale up_scale 0 v = pwl(v(code_value), 0, {pump_up_0*1e6}, 1, {pump_up_1*1e6}, 2, {pump_up_2*1e6}, 3, {pump_up_3*1e6}, 4, {pump_up_4*1e6}, 5, {pump_up_5*1e6}, 6, {pump_up_6*1e6}, 7, {pump_up_7*1e6})
bdn_scale dn_scale 0 v = pwl(v(code_value), 0, {pump_dn_0*1e6}, 1, {pump_dn_1*1e6}, 2, {pump_dn_2*1e6}, 3, {pump_dn_3*1e6}, 4, {pump_dn_4*1e6}, 5, {pump_dn_5*1e6}, 6, {pump_dn_6*1e6}, 7, {pump_dn_7*1e6})
bpump 0 vctrl i = 1e-6 * v(pump_enable_u) * (v(up_u) * v(up_scale) * (1 + {pump_up_slope}*(v(vctrl) - 0.875))
+ - v(dn_u) * v(dn_scale) * (1 + {pump_dn_slope}*(v(vctrl) - 0.875)))

* filter, kit devices at the corner
xr vctrl series 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
sstandby series c1_plate c1_connect_u 0 standby_switch
.model standby_switch sw(vt=0.5 vh=0 ron={standby_ron} roff=1e15)
xc1a c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1b c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1c c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1d c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1e c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1f c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1g c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1h c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1i c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1j c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1k c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1l c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1m c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1n c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1o c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1p c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1q c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1r c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1s c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1t c1_plate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=25.55
* the other blocks' measured load on vctrl
cvctrl_load vctrl 0 {vctrl_load}
xc2a vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc2b vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24.75

* forcing ladder
vforce_lo force_lo_point 0 0.6
vforce_hi force_hi_point 0 1.1
sforce_lo vctrl force_lo_point force_lo_u 0 force_switch
sforce_hi vctrl force_hi_point force_hi_u 0 force_switch
.model force_switch sw(vt=0.5 vh=0 ron={force_ron} roff=1e15)

* window comparator, measured trips
awindow_low [vctrl] [vc_low_b] window_low
awindow_high [vctrl] [vc_high] window_high
ainvert vc_low_b vc_low window_invert
.model window_low adc_bridge(in_low={window_low_trip} in_high={window_low_trip} rise_delay=1n fall_delay=1n)
.model window_high adc_bridge(in_low={window_high_trip} in_high={window_high_trip} rise_delay=1n fall_delay=1n)
.model window_invert d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
