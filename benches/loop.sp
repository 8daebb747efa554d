chril transistor loop locking at 1050 MHz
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
.include ../ip/chril_analog.spice

.param band2=0
.param band1=1
.param band0=1
.param code2=1
.param code1=0
.param code0=0
.param m_sel1=1
.param m_sel0=1
.param vctrl_preset=1.06
.param hold_release=40n
.param ref_first=58n
.param window=200n
.param longest=2.7u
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

Xdut vdd 0 ref fb clk_out vctrl vc_low vc_high band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi chril_analog

.ic v(vctrl)={vctrl_preset} v(xdut.xfilter.series)={vctrl_preset} v(xdut.xfilter.c1_plate)={vctrl_preset}

.csparam supply={vdd}
.csparam window_time={window}
* klu gave the same fb edges within 0.001 ps as sparse, 13% sooner
.option method=trap num_threads=1 klu
.save v(ref) v(fb) v(vctrl) i(vdd)
.tran {step} {longest} 0 {step}

.control
run

let stop_time = time[length(time) - 1]
let window_start = stop_time - window_time
meas tran supply_current avg i(vdd) from=$&window_start to=$&stop_time
let power_mw = -supply_current * supply * 1000
echo "loop.power_mw = $&power_mw"
let record_us = stop_time * 1e6
echo "loop.record_us = $&record_us"
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(vctrl)
.endc
.end
