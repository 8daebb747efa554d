* stand-in leaves for the ring deck, with a clock on ring_out from ring_delay whose frequency starts at
* 1/ring_early and settles to 1/ring_period with a time constant of ring_settle
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rchannel d s 100k
.ends sky130_fd_pr__pfet_01v8

.subckt chril_bias vdd vss ib_pump ib_window ib_ring vref
Rpump ib_pump vss 100k
Rwindow ib_window vss 100k
Rring ib_ring vss 100k
Rref vref vss 100k
.ends chril_bias

.subckt chril_ring vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n
Belapsed elapsed vss V = max(time - ring_delay, 0)
Bphase phase vss V = v(elapsed)/ring_period + (1/ring_early - 1/ring_period)*ring_settle*(1 - exp(-v(elapsed)/ring_settle))
Bclock clock vss V = u(v(elapsed))*{vdd}/2*(1 + tanh(20*sin(2*pi*(v(phase) - 0.25))))
Rout clock ring_out 100
Rbias_p bias_p vss 1meg
Rbias_n bias_n vss 1meg
.ends chril_ring

.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3
Rout out3 vss 1meg
.ends chril_divide3
