chril_pfd reset pulses and chril_pump charge per cycle with ref and fb edges together and apart, loaded by chril_filter
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pfd.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_filter.spice

.param vctrl_set=0.875
.param code2=1
.param code1=0
.param code0=0
.param lag=30p

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* two equal sources and drivers, so ref and fb arrive together until fb's third edge comes lag late
Vclock clock 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vfb_clock fb_clock 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ {45e-9+lag} 0 {45.1e-9+lag} {vdd} {55e-9+lag} {vdd} {55.1e-9+lag} 0)
Rref_source clock ref_gate 1k
XMref1n ref_b ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1p ref_b ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2n ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2p ref ref_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rfb_source fb_clock fb_gate 1k
XMfb1n fb_b fb_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb1p fb_b fb_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb2n fb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb2p fb fb_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vcode2 code2 0 {vdd*code2}
Vcode1 code1 0 {vdd*code1}
Vcode0 code0 0 {vdd*code0}
Vpump_enable pump_enable 0 {vdd}
Vc1_connect c1_connect 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0
Vpfd_reset pfd_reset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd 0 ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 pump_enable ib_pump pump_out chril_pump
Vpump_sense pump_out vctrl 0
Xfilter vdd 0 vctrl c1_connect force_lo force_hi vref chril_filter
XMring_bias ib_ring ib_ring bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_bias ib_window ib_window bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cgate_ring vctrl 0 40f
Cwire_vctrl vctrl 0 20f
Cwire_ref ref 0 10f
Cwire_fb fb 0 10f
Cwire_up up 0 5f
Cwire_up_b up_b 0 5f
Cwire_dn dn 0 5f
Cwire_dn_b dn_b 0 5f

.ic v(vctrl)={vctrl_set} v(xfilter.series)={vctrl_set} v(xfilter.c1_plate)={vctrl_set}

* tight charge tolerance, otherwise the time step skips across the gate edges
.option method=trap num_threads=1 trtol=1 chgtol=1e-17
.csparam supply={vdd}
.csparam lag={lag}
.tran 5p 64n 0 20p

.control
run
let half = supply/2
let up_width = 0
let dn_width = 0
meas tran up_width trig v(up) val=$&half td=24n rise=1 targ v(up) val=$&half td=24n fall=1
meas tran dn_width trig v(dn) val=$&half td=24n rise=1 targ v(dn) val=$&half td=24n fall=1
let up_ps = 1e12*up_width
let dn_ps = 1e12*dn_width
echo "up_width_ps = $&up_ps"
echo "dn_width_ps = $&dn_ps"

* pump charge over the second cycle, with the edges together, and over the third, with fb late
let together = 0
let late = 0
meas tran together integ i(vpump_sense) from=24n to=44n
meas tran late integ i(vpump_sense) from=44n to=64n
let together_fc = 1e15*together
let late_fc = 1e15*late
let lag_ps = 1e12*lag
echo "together_fc = $&together_fc"
echo "late_fc = $&late_fc"
echo "lag_ps = $&lag_ps"
.endc
.end
