chril ring vctrl step and divider latency for the behavioural model
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

.param hold_release=22n

Vdd vdd 0 {vdd}
Vctrl vctrl 0 pwl(0 0.875 1 0.875)
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vring_enable ring_enable 0 pwl(0 0 1n 0 1.1n {vdd})
Vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 50p} 0)
Vm_sel m_sel 0 {vdd}
Vbuffer_enable buffer_enable 0 0

* ring with the loads that it sees in chril_analog
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xdivide3 vdd 0 ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Xcounter vdd 0 out3 m_sel m_sel hold fb chril_counter
Xbuffer vdd 0 ring_out buffer_enable clk_out chril_buffer
Cwire_ring_out ring_out 0 15f
Cwire_out3 out3 0 10f
Cwire_fb fb 0 25f
Cload clk_out 0 0.5p

* KLU as the linear solver, as in divider.sp: the waveforms move by round-off only, each run sooner
.option method=trap num_threads=1 klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ring_out) v(out3) v(fb)
* runs
.endc
.end
