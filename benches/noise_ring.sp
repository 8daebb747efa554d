chril ring stage noise at points of the cycle, stage nodes and starving gates held
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice

.param band2=1
.param band1=1
.param band0=1
.param vctrl_set=1.0
.param bias_n_set=1.0
.param bias_p_set=0.5

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_set}
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}
Vring_enable ring_enable 0 {vdd}

Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Cwire_ring_out ring_out 0 15f

* the starving gates are held, so that the bias's own noise, counted in noise_bias.sp, stays out
Vbias_n bias_n 0 {bias_n_set}
Vbias_p bias_p 0 {bias_p_set}

* stage nodes held at one point of the cycle, and the current into stage_1 read as a voltage
Vhold1 hold1 0 0.9 ac 1
Vsense1 hold1 xring.stage_1 0
Vhold2 xring.stage_2 0 0.9
Vhold3 xring.stage_3 0 0.9
Hsense sense 0 Vsense1 1

* gmin stepping ends every operating point here, so the plain first attempt is skipped
.option noopiter num_threads=1

.control
set filetype=ascii
* phases
.endc
.end
