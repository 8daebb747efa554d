chril_window testbench: trip points on a slow vctrl ramp
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_window.spice

.csparam vsup={vdd}
Vsupply vdd 0 {vdd}
Vbias_supply bias_vdd 0 {vdd}

* the bias supplies vref and ib_window, its other outputs go to diode loads
Xbias bias_vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump bias_vdd bias_vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
XMring_load ib_ring ib_ring bias_vdd bias_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl ramp into c2, 40 us each way after 5 us of start-up
Vramp ramp 0 pwl(0 0.3 5u 0.3 45u 1.45 85u 0.3 88u 0.3)
Rramp ramp vctrl 1k
Cfilter vctrl 0 3.6p

Xwindow vdd 0 vctrl vref ib_window vc_low vc_high chril_window

* controller input synchronisers
Cload_low vc_low 0 5f
Cload_high vc_high 0 5f

.option method=trap num_threads=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5n 88u

let ramp_v = v(vctrl)
let low_v = v(vc_low)
let high_v = v(vc_high)
wrdata window_ramp.txt ramp_v low_v high_v

meas tran vref_v find v(vref) at=4.9u
meas tran top_v find v(xwindow.top) at=4.9u
meas tran tap_high_v find v(xwindow.tap_high) at=4.9u
meas tran tap_low_v find v(xwindow.tap_low) at=4.9u
meas tran supply_a avg i(vsupply) from=5u to=85u
let current_ua = -supply_a*1e6
echo "vref_v = $&vref_v"
echo "top_v = $&top_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_v = $&tap_low_v"
echo "current_ua = $&current_ua"
.endc
.end
