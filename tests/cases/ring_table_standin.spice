* stand-in leaves for the ring deck, with an ideal clock of ring_period from ring_delay on ring_out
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
Vclock clock vss pulse(0 {vdd} {ring_delay} 50p 50p {ring_period/2-50p} {ring_period})
Rout clock ring_out 100
Rbias_p bias_p vss 1meg
Rbias_n bias_n vss 1meg
.ends chril_ring

.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3
Rout out3 vss 1meg
.ends chril_divide3
