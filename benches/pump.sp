chril_pfd, chril_pump and chril_filter locked at 1050 MHz around a behavioural ring and divider
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pfd.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_filter.spice

.param vlock=0.875
.param kvco=620e6
.param ratio=21
.param fref=50e6
.param code2=1
.param code1=0
.param code0=0
.param stop=2u
.param step=20p
.param maxstep=200p
.param sharpness=70
.param cwindow=100f
.param excess0=0

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* reference and feedback waves
* both are the same smooth square, so the drivers below give them equal edges. the
* feedback phase in cycles is integrated on excess from kvco/N about the lock voltage
Bref_wave ref_wave 0 V = {vdd}/2*(1 + tanh({sharpness}*sin(2*pi*({fref}*time - 0.25))))
Bfb_wave fb_wave 0 V = {vdd}/2*(1 + tanh({sharpness}*sin(2*pi*({fref}*time - 0.25 + v(excess)))))
Bexcess 0 excess I = {1e-12*kvco/ratio}*(v(vctrl) - {vlock})
Cexcess excess 0 1p

* drivers, 1 kohm source and two inverters each
Rref_source ref_wave ref_gate 1k
XMref1n ref_b ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1p ref_b ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2n ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2p ref ref_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rfb_source fb_wave fb_gate 1k
XMfb1n fb_b fb_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb1p fb_b fb_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb2n fb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb2p fb fb_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls
Vcode2 code2 0 {vdd*code2}
Vcode1 code1 0 {vdd*code1}
Vcode0 code0 0 {vdd*code0}
Vpump_enable pump_enable 0 {vdd}
Vc1_connect c1_connect 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0
Vpfd_reset pfd_reset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* blocks as wired in chril_analog
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd 0 ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 pump_enable ib_pump vctrl chril_pump
Xfilter vdd 0 vctrl c1_connect force_lo force_hi vref chril_filter
XMring_bias ib_ring ib_ring bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the window comparators only watch vctrl, so they are left out for their input capacitance at the
* reference frequency, which pump_currents.sp measures at the lock voltage
Cwindow vctrl 0 {cwindow}
XMwindow_bias ib_window ib_window bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the running ring's V-to-I gate (lvt, 6 x 1 um, saturated) is a capacitor here,
* because the ring itself would hold the whole run to a 1 GHz time step
Cgate_ring vctrl 0 40f
Cwire_vctrl vctrl 0 20f
Cwire_ref ref 0 10f
Cwire_fb fb 0 10f
Cwire_up up 0 5f
Cwire_up_b up_b 0 5f
Cwire_dn dn 0 5f
Cwire_dn_b dn_b 0 5f
Cwire_ib_pump ib_pump 0 10f

* the feedback starts at the phase where the pump's charge per cycle balances, from pump_pulse.sp,
* so that little is left to settle
.ic v(vctrl)={vlock} v(xfilter.series)={vlock} v(xfilter.c1_plate)={vlock} v(excess)={excess0}

* tight charge tolerance, otherwise the time step skips across the detector's edges and
* the pulse widths scatter by tens of ps from cycle to cycle
.option method=trap num_threads=1 trtol=1 chgtol=1e-17
.save v(vctrl) v(ref) v(fb) v(up) v(dn) v(excess)
.tran {step} {stop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pump_loop.txt v(vctrl) v(ref) v(fb) v(up) v(dn) v(excess)
.endc
.end
