chril_bias start-up, reference and output currents
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice

* supplies, the steady block with its loads on their own source
Vfast supply_fast 0 pwl(0 0 1u 0 2u {vdd})
Vslow supply_slow 0 pwl(0 0 1u 0 101u {vdd})
Vsteady supply_steady 0 {vdd}
Vload load_steady 0 {vdd}

Xfast supply_fast 0 pump_fast window_fast ring_fast vref_fast chril_bias
Xslow supply_slow 0 pump_slow window_slow ring_slow vref_slow chril_bias
Xsteady supply_steady 0 pump_steady window_steady ring_steady vref_steady chril_bias

* consumer diodes
.subckt consumer_loads supply pump window ring
Vpump pump_diode pump 0
Vwindow window_diode window 0
Vring ring_diode ring 0
XMpump pump_diode pump_diode supply supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwindow window_diode window_diode supply supply sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring ring_diode ring_diode supply supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends consumer_loads

Xloads_fast supply_fast pump_fast window_fast ring_fast consumer_loads
Xloads_slow supply_slow pump_slow window_slow ring_slow consumer_loads
Xloads_steady load_steady pump_steady window_steady ring_steady consumer_loads

* one filter resistor unit pair for ip x r
XRcheck1 rcheck rcheck1 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
XRcheck2 rcheck1 0 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
Vcheck rcheck 0 1

* gear, because trap rings step to step on the consumer diode currents and spoils the least-current figure
.option method=gear
.control

* least current from 5 us after each ramp
tran 10n 130u 0 50n
let pump_fast = v.xloads_fast.vpump#branch*1e6
let window_fast = v.xloads_fast.vwindow#branch*1e6
let ring_fast = v.xloads_fast.vring#branch*1e6
let pump_slow = v.xloads_slow.vpump#branch*1e6
let window_slow = v.xloads_slow.vwindow#branch*1e6
let ring_slow = v.xloads_slow.vring#branch*1e6
meas tran fast_pump_min min pump_fast from=7u to=130u
meas tran fast_window_min min window_fast from=7u to=130u
meas tran fast_ring_min min ring_fast from=7u to=130u
meas tran slow_pump_min min pump_slow from=106u to=130u
meas tran slow_window_min min window_slow from=106u to=130u
meas tran slow_ring_min min ring_slow from=106u to=130u
let fast_set = vector(3)
let fast_set[0] = fast_pump_min
let fast_set[1] = fast_window_min
let fast_set[2] = fast_ring_min
let slow_set = vector(3)
let slow_set[0] = slow_pump_min
let slow_set[1] = slow_window_min
let slow_set[2] = slow_ring_min
let fast_least = vecmin(fast_set)
let slow_least = vecmin(slow_set)
let both_set = vector(2)
let both_set[0] = fast_least
let both_set[1] = slow_least
let least = vecmin(both_set)
let fraction_set = vector(6)
let fraction_set[0] = fast_pump_min/8
let fraction_set[1] = fast_window_min/5
let fraction_set[2] = fast_ring_min/10
let fraction_set[3] = slow_pump_min/8
let fraction_set[4] = slow_window_min/5
let fraction_set[5] = slow_ring_min/10
let least_fraction = vecmin(fraction_set)
echo "bias.current_least_fast_ua = $&fast_least"
echo "bias.current_least_slow_ua = $&slow_least"
echo "bias.current_least_ua = $&least"
echo "bias.current_least_of_nominal = $&least_fraction"

* vref settling after the fast ramp
meas tran vref_final find v(vref_fast) at=30u
let vref_error = abs(v(vref_fast) - vref_final) - 0.01*vref_final
meas tran vref_settle when vref_error=0 cross=last
let vref_settle_us = (vref_settle - 2u)*1e6
echo "bias.vref_settle_us = $&vref_settle_us"

* currents at the end
meas tran end_pump find pump_slow at=130u
meas tran end_window find window_slow at=130u
meas tran end_ring find ring_slow at=130u
echo "bias.ramp_end_ib_pump_ua = $&end_pump"
echo "bias.ramp_end_ib_window_ua = $&end_window"
echo "bias.ramp_end_ib_ring_ua = $&end_ring"

* temperature sweep in 1 C steps, index 67 is 27 C
* reset before each sweep because a dc temp sweep that follows a transient leaves the pnp at its old temperature
reset
dc temp -40 125 1
let pump_t = v.xloads_steady.vpump#branch*1e6
let window_t = v.xloads_steady.vwindow#branch*1e6
let ring_t = v.xloads_steady.vring#branch*1e6
let vref_t = v(vref_steady)
let vref_nominal = vref_t[67]
let vref_drift = (vecmax(vref_t) - vecmin(vref_t))/vref_nominal*100
echo "bias.vref_v = $&vref_nominal"
echo "bias.vref_drift_pct = $&vref_drift"
let ib_pump = pump_t[67]
let ib_window = window_t[67]
let ib_ring = ring_t[67]
echo "bias.ib_pump_ua = $&ib_pump"
echo "bias.ib_window_ua = $&ib_window"
echo "bias.ib_ring_ua = $&ib_ring"
let pump_tc = (pump_t[165] - pump_t[0])/ib_pump/165*1e6
let window_tc = (window_t[165] - window_t[0])/ib_window/165*1e6
let ring_tc = (ring_t[165] - ring_t[0])/ib_ring/165*1e6
echo "bias.ib_pump_tc_ppm = $&pump_tc"
echo "bias.ib_window_tc_ppm = $&window_tc"
echo "bias.ib_ring_tc_ppm = $&ring_tc"
let pump_r_set = pump_t*0.5/abs(vcheck#branch)*1e-3
let pump_r = pump_r_set[67]
let pump_r_drift = (vecmax(pump_r_set) - vecmin(pump_r_set))/pump_r*100
let pump_r_over_vdd = pump_r*1e-3/v(supply_steady)[67]
echo "bias.ib_pump_r_mv = $&pump_r"
echo "bias.ib_pump_r_over_vdd = $&pump_r_over_vdd"
echo "bias.ib_pump_r_drift_pct = $&pump_r_drift"
let power_set = -vsteady#branch*v(supply_steady)*1e6
let power = power_set[67]
echo "bias.power_uw = $&power"

* supply, block and loads moved together
reset
dc vsteady 1.71 1.89 0.18 vload 1.71 1.89 0.18
let pump_v = v.xloads_steady.vpump#branch
let supply_ratio = pump_v[3]/pump_v[0]
echo "bias.ib_pump_supply_ratio = $&supply_ratio"
.endc
.end
