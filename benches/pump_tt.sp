chril_pfd and chril_pump testbench: lock pulses, pump currents, charge per cycle
.include ../build/kit/tt.spice
.include ../ip/chril_pfd.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_filter.spice

.param period=20n
.param offset=200p

* kit inverter pair as clock driver
.subckt clock_driver vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_driver

Vbench bench_vdd 0 {vdd}
Vhigh high 0 {vdd}

* clock sources
Vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Vfb_lock fb_lock_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Vfb_lag fb_lag_source 0 pulse(0 {vdd} {1n+offset} 100p 100p {period/2-100p} {period})
Vfb_lead fb_lead_source 0 pulse(0 {vdd} {1n-offset} 100p 100p {period/2-100p} {period})

* locked loop, own supply for the power figure
Vdd_lock vdd_lock 0 {vdd}
Xref_lock bench_vdd 0 ref_source ref_lock clock_driver
Xfb_lock bench_vdd 0 fb_lock_source fb_lock clock_driver
Xpfd_lock vdd_lock 0 ref_lock fb_lock 0 up_lock up_b_lock dn_lock dn_b_lock chril_pfd
Xpump_lock vdd_lock 0 up_lock up_b_lock dn_lock dn_b_lock high 0 0 high ib_lock pump_lock chril_pump
Ibias_lock ib_lock 0 8u
Vq_lock pump_lock vctrl_lock 0
Xfilter_lock bench_vdd 0 vctrl_lock high 0 0 chril_filter

* fb lagging ref
Xref_lag bench_vdd 0 ref_source ref_lag clock_driver
Xfb_lag bench_vdd 0 fb_lag_source fb_lag clock_driver
Xpfd_lag bench_vdd 0 ref_lag fb_lag 0 up_lag up_b_lag dn_lag dn_b_lag chril_pfd
Xpump_lag bench_vdd 0 up_lag up_b_lag dn_lag dn_b_lag high 0 0 high ib_lag pump_lag chril_pump
Ibias_lag ib_lag 0 8u
Vq_lag pump_lag vctrl_lag 0
Xfilter_lag bench_vdd 0 vctrl_lag high 0 0 chril_filter

* fb leading ref
Xref_lead bench_vdd 0 ref_source ref_lead clock_driver
Xfb_lead bench_vdd 0 fb_lead_source fb_lead clock_driver
Xpfd_lead bench_vdd 0 ref_lead fb_lead 0 up_lead up_b_lead dn_lead dn_b_lead chril_pfd
Xpump_lead bench_vdd 0 up_lead up_b_lead dn_lead dn_b_lead high 0 0 high ib_lead pump_lead chril_pump
Ibias_lead ib_lead 0 8u
Vq_lead pump_lead vctrl_lead 0
Xfilter_lead bench_vdd 0 vctrl_lead high 0 0 chril_filter

* held vctrl, steady up and steady down
Vhold hold 0 0.875
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 0
Venable enable 0 {vdd}
Xhold_up bench_vdd 0 high 0 0 high code2 code1 code0 enable ib_up out_up chril_pump
Xhold_dn bench_vdd 0 0 high high 0 code2 code1 code0 enable ib_dn out_dn chril_pump
Ibias_up ib_up 0 8u
Ibias_dn ib_dn 0 8u
Vi_up hold out_up 0
Vi_dn out_dn hold 0

.ic v(vctrl_lock)=0.875 v(vctrl_lag)=0.875 v(vctrl_lead)=0.875
.ic v(xfilter_lock.c1_plate)=0.875 v(xfilter_lag.c1_plate)=0.875 v(xfilter_lead.c1_plate)=0.875
.option method=trap

.csparam vsup={vdd}
.control
let half = vsup/2
set half_supply = $&half
set supply = $&vsup

* code 4 over the vctrl range, in uA
dc vhold 0.4 1.35 0.475
let up = -1e6*i(vi_up)
let dn = -1e6*i(vi_dn)
let mismatch = 100*abs(up - dn)/(0.5*(up + dn))
let worst = vecmax(mismatch)
let up_low = up[0]
let up_mid = up[1]
let up_high = up[2]
let dn_low = dn[0]
let dn_mid = dn[1]
let dn_high = dn[2]
echo "pump.up_ua_0v4 = $&up_low"
echo "pump.up_ua_0v875 = $&up_mid"
echo "pump.up_ua_1v35 = $&up_high"
echo "pump.dn_ua_0v4 = $&dn_low"
echo "pump.dn_ua_0v875 = $&dn_mid"
echo "pump.dn_ua_1v35 = $&dn_high"
echo "pump.mismatch_pct = $&worst"

* codes 0 and 7, and disabled
alter vcode2 dc = 0
op
let up_code0 = -1e6*i(vi_up)
let dn_code0 = -1e6*i(vi_dn)
echo "pump.up_ua_code0 = $&up_code0"
echo "pump.dn_ua_code0 = $&dn_code0"
alter vcode2 dc = $supply
alter vcode1 dc = $supply
alter vcode0 dc = $supply
op
let up_code7 = -1e6*i(vi_up)
let dn_code7 = -1e6*i(vi_dn)
echo "pump.up_ua_code7 = $&up_code7"
echo "pump.dn_ua_code7 = $&dn_code7"
alter venable dc = 0
op
let up_off = -1e9*i(vi_up)
let dn_off = -1e9*i(vi_dn)
echo "pump.up_na_disabled = $&up_off"
echo "pump.dn_na_disabled = $&dn_off"
alter venable dc = $supply
alter vcode1 dc = 0
alter vcode0 dc = 0

* locked pulses, charge per cycle and power
tran 5p 95n 0 10p
meas tran up_width trig v(up_lock) val=$half_supply td=61n rise=1 targ v(up_lock) val=$half_supply td=61n fall=1
meas tran dn_width trig v(dn_lock) val=$half_supply td=61n rise=1 targ v(dn_lock) val=$half_supply td=61n fall=1
meas tran charge_lock integ i(vq_lock) from=71n to=91n
meas tran charge_lag integ i(vq_lag) from=71n to=91n
meas tran charge_lead integ i(vq_lead) from=71n to=91n
meas tran supply avg i(vdd_lock) from=71n to=91n
let up_ps = 1e12*up_width
let dn_ps = 1e12*dn_width
let q_lock = 1e15*charge_lock
let q_lag = 1e15*charge_lag
let q_lead = 1e15*charge_lead
let power = -1e6*supply*$supply
echo "pump.up_width_ps = $&up_ps"
echo "pump.dn_width_ps = $&dn_ps"
echo "pump.charge_lock_fc = $&q_lock"
echo "pump.charge_fb_lag_fc = $&q_lag"
echo "pump.charge_fb_lead_fc = $&q_lead"
echo "pump.power_uw = $&power"
.endc
.end
