chril standby droop of c1 and vctrl with every block parked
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
.param vctrl_park=0.95
.param open_time=1u
.param stop=101.5u
.param step=1n
.param largest_step=200n

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* reference held low through its driver
* the detector is in reset, so a running reference would only cost time steps
Vref_source ref_source 0 0
Rref_source ref_source ref_gate 1k
XMref1n ref_b ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1p ref_b ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2n ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2p ref ref_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* codes kept through standby
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}
Vcode2 code2 0 {vdd*code2}
Vcode1 code1 0 {vdd*code1}
Vcode0 code0 0 {vdd*code0}
Vm_sel1 m_sel1 0 {vdd*m_sel1}
Vm_sel0 m_sel0 0 {vdd*m_sel0}

* standby state
Vring_enable ring_enable 0 0
Vpump_enable pump_enable 0 0
Vbuffer_enable buffer_enable 0 0
Vhold hold 0 {vdd}
Vpfd_reset pfd_reset 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0

* c1 opens after the locked voltage has been recorded
Vc1_connect c1_connect 0 pwl(0 {vdd} {open_time} {vdd} {open_time + 100p} 0)

Cload clk_out 0 0.5p

Xdut vdd 0 ref fb clk_out vctrl vc_low vc_high band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi chril_analog

.ic v(vctrl)={vctrl_park} v(xdut.xfilter.series)={vctrl_park} v(xdut.xfilter.c1_plate)={vctrl_park}

* KLU as the linear solver, as in divider.sp: the waveforms move by round-off only, each run sooner
.option method=trap num_threads=1 klu
.save v(vctrl) v(xdut.xfilter.c1_plate)
.tran {step} {stop} 0 {largest_step}

.control
run
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata droop.txt v(vctrl) v(xdut.xfilter.c1_plate)
.endc
.end
