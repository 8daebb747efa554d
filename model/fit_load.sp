chril load of the other blocks on vctrl for the behavioural model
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

.param vctrl_point=0.875
.param frequency=20e6

Vdd vdd 0 {vdd}

* in lock the pump is idle, both switches on the dummy, for all but the pulses
Vref ref 0 0
Vfb fb 0 0
Vband2 band2 0 {vdd}
Vband1 band1 0 {vdd}
Vband0 band0 0 0
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0
Vm_sel1 m_sel1 0 {vdd}
Vm_sel0 m_sel0 0 {vdd}
Vpump_enable pump_enable 0 {vdd}
Vring_enable ring_enable 0 {vdd}
Vbuffer_enable buffer_enable 0 {vdd}
Vpfd_reset pfd_reset 0 {vdd}
Vhold hold 0 {vdd}
Vc1_connect c1_connect 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0
Cload clk_out 0 0.5p

Xdut vdd 0 ref fb clk_out vctrl vc_low vc_high band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi chril_analog

* the ring sits at its dc point, where the v-to-i device carries its running bias
Vprobe vctrl 0 dc {vctrl_point} ac 1

.csparam probe_frequency={frequency}
.option method=trap num_threads=1

.control
op
ac lin 1 $&probe_frequency $&probe_frequency
let vctrl_capacitance = abs(imag(i(vprobe)))/(2*pi*probe_frequency)
let vctrl_conductance = abs(real(i(vprobe)))
echo "vctrl_capacitance = $&vctrl_capacitance"
echo "vctrl_conductance = $&vctrl_conductance"
.endc
.end
