chril_bias start-up, reference and output currents
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice

.csparam vsup={vdd}

* supplies, the steady block with its loads on their own source
Vfast supply_fast 0 pwl(0 0 1u 0 2u {vdd})
Vslow supply_slow 0 pwl(0 0 1u 0 101u {vdd})
Vsteady supply_steady 0 {vdd}
Vload load_steady 0 {vdd}

Xfast supply_fast 0 pump_fast window_fast ring_fast vref_fast chril_bias
Xslow supply_slow 0 pump_slow window_slow ring_slow vref_slow chril_bias
Xsteady supply_steady 0 pump_steady window_steady ring_steady vref_steady chril_bias

* consumer inputs
* each sink feeds a copy of the diode that receives it in the pump, window comparator or ring
.subckt consumer_loads supply pump window ring
Vpump pump_diode pump 0
Vwindow window_diode window 0
Vring ring_diode ring 0
XMpump pump_diode pump_diode supply supply sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
XMwindow window_diode window_diode supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMring ring_diode ring_diode supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends consumer_loads

Xloads_fast supply_fast pump_fast window_fast ring_fast consumer_loads
Xloads_slow supply_slow pump_slow window_slow ring_slow consumer_loads
Xloads_steady load_steady pump_steady window_steady ring_steady consumer_loads

* vref gate loads of the window comparator and the filter buffer
Cwire_vref_fast vref_fast 0 20f
Cwire_vref_slow vref_slow 0 20f
Cwire_vref_steady vref_steady 0 20f

* two filter resistor units for ip x r
XRcheck1 rcheck rcheck1 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
XRcheck2 rcheck1 0 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
Vcheck rcheck 0 1

* gear, because trap rings step to step on the consumer diode currents and spoils the least-current figure
.option method=gear num_threads=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* both ramps
tran 10n 130u 0 50n
let fast_pump = v.xloads_fast.vpump#branch*1e6
let fast_window = v.xloads_fast.vwindow#branch*1e6
let fast_ring = v.xloads_fast.vring#branch*1e6
let slow_pump = v.xloads_slow.vpump#branch*1e6
let slow_window = v.xloads_slow.vwindow#branch*1e6
let slow_ring = v.xloads_slow.vring#branch*1e6
let fast_vref = v(vref_fast)
let slow_vref = v(vref_slow)
wrdata bias_ramps.txt fast_pump fast_window fast_ring slow_pump slow_window slow_ring fast_vref slow_vref

* steady vref at the corner
let vref_corner = v(vref_steady)
meas tran vref_v find vref_corner at=129u
let supply_ua = -vsteady#branch*1e6
meas tran supply_current_ua find supply_ua at=129u
let power_uw = supply_current_ua*vsup
echo "vref_v = $&vref_v"
echo "power_uw = $&power_uw"

* temperature sweep in 1 C steps, index 67 is 27 C
* reset first, because a dc temp sweep after a transient leaves the pnp at its old temperature
reset
dc temp -40 125 1
let pump_t = v.xloads_steady.vpump#branch*1e6
let window_t = v.xloads_steady.vwindow#branch*1e6
let ring_t = v.xloads_steady.vring#branch*1e6
let vref_t = v(vref_steady)
let vref_27c = vref_t[67]
let vref_drift = (vecmax(vref_t) - vecmin(vref_t))/vref_27c*100
echo "vref_27c_v = $&vref_27c"
echo "vref_drift_pct = $&vref_drift"
let ib_pump = pump_t[67]
let ib_window = window_t[67]
let ib_ring = ring_t[67]
echo "ib_pump_27c_ua = $&ib_pump"
echo "ib_window_27c_ua = $&ib_window"
echo "ib_ring_27c_ua = $&ib_ring"
let ring_tc = (ring_t[165] - ring_t[0])/ib_ring/165*1e6
echo "ib_ring_tc_ppm = $&ring_tc"
let pump_r_set = pump_t*0.5/abs(vcheck#branch)*1e-3
let pump_r = pump_r_set[67]
let pump_r_drift = (vecmax(pump_r_set) - vecmin(pump_r_set))/pump_r*100
echo "ib_pump_r_mv = $&pump_r"
echo "ib_pump_r_drift_pct = $&pump_r_drift"

* supply, block and loads moved together
reset
dc vsteady 1.71 1.89 0.18 vload 1.71 1.89 0.18
let pump_v = v.xloads_steady.vpump#branch
let vref_v = v(vref_steady)
let pump_ratio = pump_v[3]/pump_v[0]
let vref_supply_mv = (vref_v[3] - vref_v[0])*1e3
echo "ib_pump_supply_ratio = $&pump_ratio"
echo "vref_supply_mv = $&vref_supply_mv"
.endc
.end
