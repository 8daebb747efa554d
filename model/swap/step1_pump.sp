chril loop at 1050 MHz with transistor bias, pfd, pump and filter around a behavioural ring and dividers

.include ../../build/kit/tt.spice
.include ../../ip/chril_bias.spice
.include ../../ip/chril_pfd.spice
.include ../../ip/chril_pump.spice
.include ../../ip/chril_filter.spice

.param fref=50meg ndiv=21 fout={ndiv*fref}
.param tdiv=50p
.param pfd_release=30n
.param hold_release=40n
.param phase_lead=2n
.param stop=2u
.param step=19p

* band 2 ring at tt, log-linear between the ring bench points
.param vlock={0.875 + 0.225*ln(fout/976meg)/ln(1139/976)}

* the ring is a quarter cycle short of its rise when hold falls, so the first whole gated pulse
* starts 1.25 cycles after hold_release. the fb path adds two divider delays and 121 ps, and the
* reference driver 196 ps.
.param fb_first={hold_release + 1.25/fout + 2*tdiv + 121p}
.param ref_first={fb_first - phase_lead - 196p}

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}

* reference, 100 ps edges through a real driver
Vref_source ref_source 0 pulse(0 {vdd} {ref_first} 100p 100p {0.5/fref - 100p} {1/fref})
Rref_source ref_source ref_gate 1k
XMref1n ref_b ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1p ref_b ref_gate bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref2n ref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2p ref ref_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0
Vpump_enable pump_enable 0 {vdd}
Vc1_connect c1_connect 0 {vdd}
Vforce_lo force_lo 0 0
Vforce_hi force_hi 0 0
Vpfd_reset pfd_reset 0 pwl(0 {vdd} {pfd_release} {vdd} {pfd_release + 100p} 0)
Vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)

* transistor blocks
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd 0 ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 pump_enable ib_pump vctrl chril_pump
Xfilter vdd 0 vctrl c1_connect force_lo force_hi vref chril_filter

* receivers of the unused bias outputs
XMring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wires between blocks
Cwire_vctrl vctrl 0 20f
Cwire_fb fb 0 10f
Cwire_ref ref 0 10f
Cwire_up up 0 5f
Cwire_up_b up_b 0 5f
Cwire_dn dn 0 5f
Cwire_dn_b dn_b 0 5f
Cwire_ib_pump ib_pump 0 10f

* behavioural ring
* the pwl function takes literal points only, so ln f at 653, 738, 976, 1139 and 1258 MHz is typed
* in. the phase is held in cycles on a 1 pF node and grows to about 2100 V over the run, and its
* current is gated by u(time) so that the operating point leaves the phase at its start.
cphase phase 0 1p
bphase 0 phase i = 1p*u(time)*exp(pwl(v(vctrl), 0.4, 20.297088, 0.6, 20.419454, 0.875, 20.698973,
+ 1.1, 20.853417, 1.35, 20.952789))
bring ring 0 v = {vdd/2}*(1 + tanh(4*sin(2*pi*v(phase))))

* behavioural dividers, released by hold
* hold is retimed on a falling ring edge so that the first gated ring pulse is a whole one. the
* bridge passes a ring edge at the next time point, so fb edges are quantized to the 19 ps step.
abits [ring hold] [ring_d hold_d] to_bits
.model to_bits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aretime ~hold_d ~ring_d null null run_d null retime_flop
.model retime_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
agate [ring_d run_d] ring_gated gate_and
.model gate_and d_and(rise_delay=1p fall_delay=1p)
adivide3 ring_gated out3_d divide3
adivide7 out3_d fb_d divide7
.model divide3 d_fdiv(div_factor=3 high_cycles=1 rise_delay={tdiv} fall_delay={tdiv})
.model divide7 d_fdiv(div_factor=7 high_cycles=3 rise_delay={tdiv} fall_delay={tdiv})

* fb driver, 50 ps source edges into the counter's output stage
afeedback [fb_d] [fb_source] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
XMfb1n fb_b fb_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfb1p fb_b fb_source bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfb2n fb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMfb2p fb fb_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ic v(vctrl)={vlock} v(xfilter.series)={vlock} v(xfilter.c1_plate)={vlock} v(phase)=0.75

.option method=trap num_threads=1
.save v(ref) v(fb) v(vctrl)
.tran {step} {stop} 0 {step}

.control
run
* digital events leave sub-femtosecond time steps, which repeat in the file at the default precision
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata step1_pump.txt v(ref) v(fb) v(vctrl)
.endc

.end
