chril loop at 1050 MHz on transistors except for a behavioural divide-by-3

.include ../../build/kit/tt.spice
.include ../../ip/chril_bias.spice
.include ../../ip/chril_pfd.spice
.include ../../ip/chril_pump.spice
.include ../../ip/chril_filter.spice
.include ../../ip/chril_ring.spice
.include ../../ip/chril_counter.spice
.include ../../ip/chril_buffer.spice

.param fref=50meg ndiv=21 fout={ndiv*fref}
.param tdiv=50p
.param pfd_release=30n
.param hold_release=40n
.param phase_lead=2n
.param stop=2u
.param step=19p

* band 2 at tt with these loads reaches 1050 MHz at vctrl 0.945 V
.param band2=0 band1=1 band0=1
.param vctrl_preset=0.945

* the first fb edge falls at 58.28 ns at tt, seven divide-by-3 edges after hold, and the reference
* driver adds 196 ps
.param fb_first=58.28n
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
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}
Vring_enable ring_enable 0 pwl(0 0 1n 0 1.1n {vdd})
Vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
Vm_sel1 m_sel1 0 {vdd}
Vm_sel0 m_sel0 0 {vdd}
Vbuffer_enable buffer_enable 0 {vdd}

* transistor blocks
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpfd vdd 0 ref fb pfd_reset up up_b dn dn_b chril_pfd
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 pump_enable ib_pump vctrl chril_pump
Xfilter vdd 0 vctrl c1_connect force_lo force_hi vref chril_filter
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xcounter vdd 0 out3 m_sel1 m_sel0 hold fb chril_counter
Xbuffer vdd 0 ring_out buffer_enable clk_out chril_buffer

* receiver of the unused window bias
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wires between blocks
Cwire_vctrl vctrl 0 20f
Cwire_fb fb 0 10f
Cwire_out3 out3 0 10f
Cwire_ref ref 0 10f
Cwire_up up 0 5f
Cwire_up_b up_b 0 5f
Cwire_dn dn 0 5f
Cwire_dn_b dn_b 0 5f
Cwire_ib_pump ib_pump 0 10f
Cwire_ib_ring ib_ring 0 10f
Cwire_bias_p bias_p 0 10f
Cwire_bias_n bias_n 0 10f

* ring_out wire with the divide-by-3 input
Cring_out ring_out 0 20f

Cload clk_out 0 0.5p

* behavioural divide-by-3, released by hold
* hold is retimed on a falling ring edge so that the first gated ring pulse is a whole one
abits [ring_out hold] [ring_d hold_d] to_bits
.model to_bits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aretime ~hold_d ~ring_d null null run_d null retime_flop
.model retime_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
agate [ring_d run_d] ring_gated gate_and
.model gate_and d_and(rise_delay=1p fall_delay=1p)
adivide3 ring_gated out3_d divide3
.model divide3 d_fdiv(div_factor=3 high_cycles=2 rise_delay={tdiv} fall_delay={tdiv})

* divide-by-3 output stage, 50 ps source edges
aout3 [out3_d] [out3_source] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
XMout1n out3_b out3_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMout1p out3_b out3_source bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout2n out3 out3_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout2p out3 out3_b bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ic v(vctrl)={vctrl_preset} v(xfilter.series)={vctrl_preset} v(xfilter.c1_plate)={vctrl_preset}

.option method=trap num_threads=1
.save v(ref) v(fb) v(vctrl)
.tran {step} {stop} 0 {step}

.control
run
* digital events leave sub-femtosecond time steps, which repeat in the file at the default precision
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata step3_counter.txt v(ref) v(fb) v(vctrl)
.endc

.end
