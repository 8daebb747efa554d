chril_divide3_cells from the same source and into the same load as chril_divide3 in compare3_relaxation.sp
.include ../build/kit/tt.spice
* the divider's netlist comes in with the leaves
.include ../ip/chril_counter.spice

.param inject_period=1n
.param stop=50n
.param step=20p

Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* pulse source with 50 ps edges, through an inverter and a copy of the ring's output driver
Vsource source 0 pulse(0 {vdd} 0 50p 50p {inject_period/2-50p} {inject_period})
XMs1p source_b source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n source_b source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p inject source_b vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs2n inject source_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwire_inject inject 0 15f

Xdivide3 vdd_divider 0 inject out3 chril_divide3_cells

* next stage, the counter's clock input at N = 21
Xcounter vdd 0 out3 vdd vdd 0 fb chril_counter
Cwire_out3 out3 0 10f

.option method=trap num_threads=1
.save v(inject) v(out3) i(vdivider) i(vdrive)

.tran {step} {stop}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata probe.txt v(inject) v(out3) i(vdivider) i(vdrive)
.endc
.end
