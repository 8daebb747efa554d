chril_window testbench: trip points on a slow vctrl ramp
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_window.spice

.csparam vsup={vdd}
Vsupply vdd 0 {vdd}

* the bias block supplies vref and ib_window; its other outputs go to diode loads
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl ramp, 20 us each way after 3 us of start-up
Vramp ramp 0 pwl(0 0.3 3u 0.3 23u 1.45 43u 0.3 46u 0.3)
Rramp ramp vctrl 1k
Cfilter vctrl 0 3.6p

Xwindow vdd 0 vctrl vref ib_window vc_low vc_high chril_window

* next-stage loads
Cload_low vc_low 0 5f
Cload_high vc_high 0 5f

.option method=trap
.control
tran 5n 46u

let half = vsup/2
meas tran high_rise_t when v(vc_high)=half rise=1
meas tran high_fall_t when v(vc_high)=half fall=1
meas tran low_fall_t when v(vc_low)=half fall=1
meas tran low_rise_t when v(vc_low)=half rise=1
meas tran trip_high_v find v(vctrl) at=high_rise_t
meas tran release_high_v find v(vctrl) at=high_fall_t
meas tran trip_low_v find v(vctrl) at=low_rise_t
meas tran release_low_v find v(vctrl) at=low_fall_t
let hysteresis_high_mv = (trip_high_v - release_high_v)*1e3
let hysteresis_low_mv = (release_low_v - trip_low_v)*1e3

meas tran top_v find v(xwindow.top) at=2.9u
meas tran tap_high_v find v(xwindow.tap_high) at=2.9u
meas tran tap_low_v find v(xwindow.tap_low) at=2.9u
meas tran feedback_v find v(xwindow.feedback) at=2.9u
meas tran supply_a avg i(vsupply) from=3u to=43u
let current_ua = -supply_a*1e6
meas tran vref_v find v(vref) at=2.9u
let power_uw = current_ua*vsup
let pass_drop = v(vdd) - v(xwindow.top)
meas tran pass_sd_v find pass_drop at=2.9u

echo "window.trip_low_v = $&trip_low_v"
echo "window.trip_high_v = $&trip_high_v"
echo "window.hysteresis_low_mv = $&hysteresis_low_mv"
echo "window.hysteresis_high_mv = $&hysteresis_high_mv"
echo "window.release_low_v = $&release_low_v"
echo "window.release_high_v = $&release_high_v"
echo "window.top_v = $&top_v"
echo "window.feedback_v = $&feedback_v"
echo "window.tap_high_v = $&tap_high_v"
echo "window.tap_low_v = $&tap_low_v"
echo "window.pass_headroom_v = $&pass_sd_v"
echo "window.vref_v = $&vref_v"
echo "window.current_ua = $&current_ua"
echo "window.power_uw = $&power_uw"
.endc
.end
