chril behavioural loop from preset codes and vctrl
.include ../build/kit/tt.spice
.include ring_model.spice
.include loop_fit.spice

.param band2=1
.param band1=1
.param band0=1
.param code2=1
.param code1=0
.param code0=0
.param m_sel1=1
.param m_sel0=1
.param vctrl_preset=0.9
.param c1_preset=0.9
.param temperature=27
.param release=60n
.param ref_first=78n
.param exit=0
.param stop=2u
.param step=50p

* on an exit the ring and c1 return two reference cycles before release and the pump one after
.param standby_end={release - 2/fref}
.param pump_on={release + 1/fref}

vtemp temp 0 {temperature}

* reference, 20 ps edges
vref ref 0 pulse(0 {vdd} {ref_first - 10p} 20p 20p {0.5/fref - 20p} {1/fref})
aref [ref] [ref_d] to_digital

* preset codes and switches
vband2 band2_v 0 {vdd*band2}
vband1 band1_v 0 {vdd*band1}
vband0 band0_v 0 {vdd*band0}
vcode2 code2_v 0 {vdd*code2}
vcode1 code1_v 0 {vdd*code1}
vcode0 code0_v 0 {vdd*code0}
vm_sel1 m_sel1_v 0 {vdd*m_sel1}
vm_sel0 m_sel0_v 0 {vdd*m_sel0}
vring_enable ring_enable_v 0 pwl(0 {exit > 0.5 ? 0 : vdd} {standby_end} {exit > 0.5 ? 0 : vdd} {standby_end + 10p} {vdd})
vc1_connect c1_connect_v 0 pwl(0 {exit > 0.5 ? 0 : vdd} {standby_end} {exit > 0.5 ? 0 : vdd} {standby_end + 10p} {vdd})
vhold hold_v 0 pwl(0 {vdd} {release} {vdd} {release + 10p} 0)
vpfd_reset pfd_reset_v 0 pwl(0 {vdd} {release} {vdd} {release + 10p} 0)
vpump_enable pump_enable_v 0 pwl(0 {exit > 0.5 ? 0 : vdd} {pump_on} {exit > 0.5 ? 0 : vdd} {pump_on + 10p} {vdd})
vforce force_v 0 0
apreset [band2_v band1_v band0_v code2_v code1_v code0_v m_sel1_v m_sel0_v ring_enable_v c1_connect_v hold_v pfd_reset_v pump_enable_v force_v force_v]
+ [band2 band1 band0 code2 code1 code0 m_sel1 m_sel0 ring_enable c1_connect hold pfd_reset pump_enable force_lo force_hi] to_digital

.include ../model/loop_core.sp

afb [fb_d] [fb] fb_out
.model fb_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)

.ic v(vctrl)={vctrl_preset} v(series)={vctrl_preset} v(c1_plate)={c1_preset} v(ring_lag)={vctrl_preset} v(ring_phase)=0
.csparam stop_time={stop}
.csparam step_max={step}
.option method=trap num_threads=1

.control
pre_osdi chril_ring_model.osdi
save ref fb vctrl c1_plate ring_frequency ring_phase
tran $&step_max $&stop_time 0 $&step_max uic
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata preset.txt v(ref) v(fb) v(vctrl) v(c1_plate) v(ring_frequency) v(ring_phase)
.endc
.end
