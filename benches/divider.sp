chril_divide3 biased by the ring, injection from a clean source with real edges
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice

.param band2=0
.param band1=1
.param band0=1
.param vctrl_set=0.875
.param inject_period=1.01n
.param release=6n
.param enable=1n
.param stop=50n
.param step=20p

Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vctrl vctrl 0 {vctrl_set}
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}

* ring enabled, divider held while the bias settles (at 0.4 V bias_p is still moving at release)
Vring_enable ring_enable 0 pwl(0 0 {enable} 0 {enable+100p} {vdd})
Vhold hold 0 pulse({vdd} 0 {release} 100p 100p 1 2)

* bias, with its other outputs loaded
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring, loaded as in the loop by a copy of the divider input and the buffer
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
XMdummy_p ring_dummy ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdummy_n ring_dummy ring_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_ring_out ring_out 0 15f
Cbuffer ring_out 0 10f

* clean source, 50 ps edges, through an inverter and a copy of the ring's output driver
* the divider bench swaps the pulse for a tanh of a sine with the same mid-swing slope and timing
Vsource source 0 pulse(0 {vdd} 0 50p 50p {inject_period/2-50p} {inject_period})
XMs1p source_b source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n source_b source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p inject source_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs2n inject source_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwire_inject inject 0 15f
Cbuffer_inject inject 0 10f

Xdivide3 vdd_divider 0 inject bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Ccounter out3 0 10f
Cwire_out3 out3 0 10f

* KLU as the linear solver: the same equations solved with another ordering, so the waveforms move by
* round-off only; one lock probe of the divider bench took 13.1 s of analysis in place of 21.5 s with
* ngspice's default sparse solver, and its out3 edges moved by 8 to 29 ps on a probe that slips, where
* a marginal probe's edges move by as much between two step sizes
.option method=trap num_threads=1 klu
.save v(inject) v(out3) v(ring_out) i(vdivider)

.tran {step} {stop}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata probe.txt v(inject) v(out3) v(ring_out) i(vdivider)
.endc
.end
