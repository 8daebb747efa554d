chril_divide3 driven and biased by the running ring, wired and loaded as in chril_analog
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

.param release=22n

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

* bias, with its pump and window outputs loaded
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xdivide3 vdd 0 ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Xcounter vdd 0 out3 m_sel1 m_sel0 hold fb chril_counter
Xbuffer vdd 0 ring_out buffer_enable clk_out chril_buffer
Cclk_out clk_out 0 0.5p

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

* KLU as the linear solver: the same equations solved with another ordering, so the waveforms move by
* round-off only; one lock probe of the divider bench took 13.1 s of analysis in place of 21.5 s with
* ngspice's default sparse solver, and its out3 edges moved by 8 to 29 ps on a probe that slips, where
* a marginal probe's edges move by as much between two step sizes
.option method=trap num_threads=1 klu
.save v(ring_out) v(out3)

.tran 10p 100n

.control
set noaskquit
run
.endc
.end
