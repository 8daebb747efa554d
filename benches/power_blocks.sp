chril supply current of each block in the locked loop at 1050 MHz
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pfd.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_filter.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_window.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

.param band2=0
.param band1=1
.param band0=1
.param code2=1
.param code1=0
.param code0=0
.param m_sel1=1
.param m_sel0=1
.param vctrl_preset=0.8831
.param hold_release=40n
.param ref_first=5.6610e-08
.param window=200n
.param longest=1.0u
.param step=19p

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* reference, 100 ps edges through a real driver
Vref_source ref_source 0 pulse(0 {vdd} {ref_first} 100p 100p 9.9n 20n)
Rref_source ref_source ref_gate 1k
XMref1n ref_b ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1p ref_b ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2n ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2p ref ref_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset codes
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}
Vcode2 code2 0 {vdd*code2}
Vcode1 code1 0 {vdd*code1}
Vcode0 code0 0 {vdd*code0}
Vm_sel1 m_sel1 0 {vdd*m_sel1}
Vm_sel0 m_sel0 0 {vdd*m_sel0}

* start-up sequence
* the ring starts from a static state, then dividers and detector leave reset together
Vring_enable ring_enable 0 pwl(0 0 1n 0 1.1n {vdd})
Vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
Vpfd_reset pfd_reset 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
Vpump_enable pump_enable 0 {vdd}
Vbuffer_enable buffer_enable 0 {vdd}
Vc1_connect c1_connect 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0

Cload clk_out 0 0.5p


* the analog top of ip/chril_analog.spice with one supply pin a block, so each block's current reads alone
.subckt chril_analog_split vdd_bias vdd_pfd vdd_pump vdd_filter vdd_ring vdd_window vdd_divide3 vdd_counter vdd_buffer
+ vss ref fb clk_out vctrl vc_low vc_high
+ band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi
Xbias vdd_bias vss ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd_pfd vss ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd_pump vss up up_b dn dn_b code2 code1 code0 pump_enable ib_pump vctrl chril_pump
Xfilter vdd_filter vss vctrl c1_connect force_lo force_hi vref chril_filter
Xring vdd_ring vss vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xwindow vdd_window vss vctrl vref ib_window vc_low vc_high chril_window
Xdivide3 vdd_divide3 vss ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Xcounter vdd_counter vss out3 m_sel1 m_sel0 hold fb chril_counter
Xbuffer vdd_buffer vss ring_out buffer_enable clk_out chril_buffer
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
.ends chril_analog_split

Vsupply_bias vdd vdd_bias 0
Vsupply_pfd vdd vdd_pfd 0
Vsupply_pump vdd vdd_pump 0
Vsupply_filter vdd vdd_filter 0
Vsupply_ring vdd vdd_ring 0
Vsupply_window vdd vdd_window 0
Vsupply_divide3 vdd vdd_divide3 0
Vsupply_counter vdd vdd_counter 0
Vsupply_buffer vdd vdd_buffer 0

Xdut vdd_bias vdd_pfd vdd_pump vdd_filter vdd_ring vdd_window vdd_divide3 vdd_counter vdd_buffer 0 ref fb clk_out vctrl vc_low vc_high band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi chril_analog_split

.ic v(vctrl)={vctrl_preset} v(xdut.xfilter.series)={vctrl_preset} v(xdut.xfilter.c1_plate)={vctrl_preset}

.csparam supply={vdd}
.csparam window_time={window}
.option method=trap num_threads=1
.save v(ref) v(fb) v(vctrl) i(vdd) i(vsupply_bias) i(vsupply_pfd) i(vsupply_pump) i(vsupply_filter) i(vsupply_ring) i(vsupply_window) i(vsupply_divide3) i(vsupply_counter) i(vsupply_buffer)
.tran {step} {longest} 0 {step}

.control
run

let stop_time = time[length(time) - 1]
let window_start = stop_time - window_time
meas tran total_current avg i(vdd) from=$&window_start to=$&stop_time
let total_mw = -total_current * supply * 1000
echo "power.total_mw = $&total_mw"
let bias_current = 0
meas tran bias_current avg i(vsupply_bias) from=$&window_start to=$&stop_time
let bias_mw = bias_current * supply * 1000
echo "power.bias_mw = $&bias_mw"
let pfd_current = 0
meas tran pfd_current avg i(vsupply_pfd) from=$&window_start to=$&stop_time
let pfd_mw = pfd_current * supply * 1000
echo "power.pfd_mw = $&pfd_mw"
let pump_current = 0
meas tran pump_current avg i(vsupply_pump) from=$&window_start to=$&stop_time
let pump_mw = pump_current * supply * 1000
echo "power.pump_mw = $&pump_mw"
let filter_current = 0
meas tran filter_current avg i(vsupply_filter) from=$&window_start to=$&stop_time
let filter_mw = filter_current * supply * 1000
echo "power.filter_mw = $&filter_mw"
let ring_current = 0
meas tran ring_current avg i(vsupply_ring) from=$&window_start to=$&stop_time
let ring_mw = ring_current * supply * 1000
echo "power.ring_mw = $&ring_mw"
let window_current = 0
meas tran window_current avg i(vsupply_window) from=$&window_start to=$&stop_time
let window_mw = window_current * supply * 1000
echo "power.window_mw = $&window_mw"
let divide3_current = 0
meas tran divide3_current avg i(vsupply_divide3) from=$&window_start to=$&stop_time
let divide3_mw = divide3_current * supply * 1000
echo "power.divide3_mw = $&divide3_mw"
let counter_current = 0
meas tran counter_current avg i(vsupply_counter) from=$&window_start to=$&stop_time
let counter_mw = counter_current * supply * 1000
echo "power.counter_mw = $&counter_mw"
let buffer_current = 0
meas tran buffer_current avg i(vsupply_buffer) from=$&window_start to=$&stop_time
let buffer_mw = buffer_current * supply * 1000
echo "power.buffer_mw = $&buffer_mw"
meas tran vctrl_end avg v(vctrl) from=$&window_start to=$&stop_time
echo "power.vctrl_v = $&vctrl_end"
.endc
.end
