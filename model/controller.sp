chril behavioural loop under the controller logic from reset
.include ../build/kit/tt.spice
.include ring_model.spice
.include loop_fit.spice
.include registers.spice

.param temperature=27
.param reset_release=200n
.param ref_first=10n
.param stop=100u
.param step=30p

vtemp temp 0 {temperature}

* reference, 20 ps edges
vref ref 0 pulse(0 {vdd} {ref_first - 10p} 20p 20p {0.5/fref - 20p} {1/fref})
aref [ref] [ref_d] to_digital

* reset and register port, register writes from registers.spice
vrst_n rst_n_v 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
aport [rst_n_v reg_select1_v reg_select0_v reg_write_v reg_wdata7_v reg_wdata6_v reg_wdata5_v reg_wdata4_v
+ reg_wdata3_v reg_wdata2_v reg_wdata1_v reg_wdata0_v]
+ [rst_n reg_select1 reg_select0 reg_write reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] to_digital

* controller
acontrol [ref_d rst_n fb_d reg_select1 reg_select0 reg_write reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 vc_low vc_high]
+ [reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ band2 band1 band0 code2 code1 code0 m_sel1 m_sel0
+ pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi] control
.model control d_cosim(simulation="./chril_cosim.so" delay=200p)

.include ../model/loop_core.sp

.ic v(vctrl)=0 v(series)=0 v(c1_plate)=0 v(ring_lag)=0 v(ring_phase)=0
.csparam stop_time={stop}
.csparam step_max={step}
.option method=trap num_threads=1

.control
pre_osdi chril_ring_model.osdi
save vctrl ring_phase
tran 1n $&stop_time 0 $&step_max uic
eprvcd ref_d fb_d rst_n reg_write band2 band1 band0 code2 code1 code0 m_sel1 m_sel0 pump_enable ring_enable buffer_enable pfd_reset hold c1_connect force_lo force_hi vc_low vc_high reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 > controller.vcd
linearize vctrl ring_phase
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata controller.txt vctrl ring_phase
.endc
.end
