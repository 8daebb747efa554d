chril_divide3 biased by the running ring, its input gated off to leave it running free
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

.param release=22n
.param inject_stop=60n

Vsupply vdd 0 {vdd}
Vctrl vctrl 0 0.875
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vm_sel1 m_sel1 0 {vdd}
Vm_sel0 m_sel0 0 {vdd}
Vbuffer_enable buffer_enable 0 {vdd}

* ring enabled at 1 ns, dividers held until the ring has settled
Vring_enable ring_enable 0 pwl(0 0 1n 0 1.1n {vdd})
Vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)

* inject gated off at inject_stop and left low, while the ring runs on
Vinject_enable inject_enable 0 pwl(0 {vdd} {inject_stop} {vdd} {inject_stop+100p} 0)

* bias, with its pump and window outputs loaded
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xdivide3 vdd 0 inject bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Xcounter vdd 0 out3 m_sel1 m_sel0 hold fb chril_counter
Xbuffer vdd 0 ring_out buffer_enable clk_out chril_buffer
Cclk_out clk_out 0 0.5p

* injection gate
XMgate_p1 inject_gate_b ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgate_p2 inject_gate_b inject_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgate_n1 inject_gate_b ring_out inject_gate_stack 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgate_n2 inject_gate_stack inject_enable 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive_p inject inject_gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdrive_n inject inject_gate_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wires between blocks, as in chril_analog
Cwire_ring_out ring_out 0 15f
Cwire_out3 out3 0 10f
Cwire_fb fb 0 10f
Cwire_bias_p bias_p 0 10f
Cwire_bias_n bias_n 0 10f
Cwire_ib_pump ib_pump 0 10f
Cwire_ib_ring ib_ring 0 10f
Cwire_ib_window ib_window 0 10f
Cwire_vref vref 0 10f

* KLU as the linear solver, as in divider.sp: the waveforms move by round-off only, each run sooner
.option method=trap num_threads=1 klu
.save v(ring_out) v(out3) v(inject)

.tran 10p 100n

.control
set noaskquit
run
.endc
.end
