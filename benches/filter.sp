chril_filter testbench: impedance, forcing and standby droop
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_filter.spice

.csparam vsup={vdd}
Vsupply vdd 0 {vdd}
Vconnect c1_connect 0 pulse({vdd} 0 1 100p 100p 1 2)
Vforce_lo force_lo 0 pwl(0 0 0.1u 0 0.1001u {vdd} 10u {vdd} 10.0001u 0)
Vforce_hi force_hi 0 pwl(0 0 10.1u 0 10.1001u {vdd} 20u {vdd} 20.0001u 0)

* vctrl bias
* the 10 mohm feed sets the operating point and is removed from the admittance below
Vbias bias 0 0.875
Rbias bias vctrl 10meg
Iprobe 0 vctrl dc 0 ac 1

* vref from the bias, its current outputs into diode loads
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_load ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xfilter vdd 0 vctrl c1_connect force_lo force_hi vref chril_filter

.option method=trap num_threads=1
.control
* impedance at three vctrl levels
set switch_worst = 0
foreach level 0.875 0.4 1.35
  alter vbias dc = $level
  ac dec 20 1k 1g
  let s = j(2*pi*frequency)
  let y = 1/v(vctrl) - 1e-7
  let c2_curve = imag(y)/(2*pi*frequency)
  meas ac c2 find c2_curve at=200e6
  let branch = 1/(y - s*c2)
  let c1_curve = -1/(2*pi*frequency*imag(branch))
  let r_curve = real(branch)
  meas ac c1_f find c1_curve at=1e5
  meas ac rtotal find r_curve at=1e7
  let switch_curve = real((v(xfilter.series) - v(xfilter.c1_plate))/(1 - (s*c2 + 1e-7)*v(vctrl)))
  meas ac switch_r find switch_curve at=1e6
  if $level = 0.4
    echo "filter.switch_ohm_0v4 = $&switch_r"
  end
  if $level = 1.35
    echo "filter.switch_ohm_1v35 = $&switch_r"
  end
  if switch_r > $switch_worst
    set switch_worst = "$&switch_r"
  end
  if $level = 0.875
    let c1_pf = c1_f*1e12
    let c2_pf = c2*1e12
    let fz_mhz = 1/(2*pi*rtotal*c1_f)/1e6
    let fp_mhz = (c1_f + c2)/(2*pi*rtotal*c1_f*c2)/1e6
    echo "filter.switch_ohm_0v875 = $&switch_r"
    echo "filter.c1_pf = $&c1_pf"
    echo "filter.c2_pf = $&c2_pf"
    echo "filter.r_total_ohm = $&rtotal"
    echo "filter.zero_mhz = $&fz_mhz"
    echo "filter.pole_mhz = $&fp_mhz"
    set c1_value = "$&c1_f"
  end
end
echo "filter.switch_ohm = $switch_worst"

* forcing thevenin resistance
alter vbias dc = 0.875
set vsup = "$&vsup"
alter @vforce_lo[pwl] = [ 0 $vsup 1 $vsup ]
ac lin 1 10 10
let rlo = 1/(1/real(v(vctrl)) - 1e-7)
set rlo = "$&rlo"
alter @vforce_lo[pwl] = [ 0 0 1 0 ]
alter @vforce_hi[pwl] = [ 0 $vsup 1 $vsup ]
ac lin 1 10 10
let rhi = 1/(1/real(v(vctrl)) - 1e-7)
echo "filter.force_lo_ohm = $rlo"
echo "filter.force_hi_ohm = $&rhi"

* forcing transient from 0.875 v
alter @vforce_lo[pwl] = [ 0 0 0.1u 0 0.1001u $vsup 10u $vsup 10.0001u 0 ]
alter @vforce_hi[pwl] = [ 0 0 10.1u 0 10.1001u $vsup 20u $vsup 20.0001u 0 ]
tran 2n 20u
meas tran force_lo_v find v(vctrl) at=9.9u
meas tran force_hi_v find v(vctrl) at=19.9u
let lo_band = force_lo_v + 0.005
let hi_band = force_hi_v - 0.005
meas tran lo_cross when v(vctrl)=lo_band fall=last
meas tran hi_cross when v(vctrl)=hi_band rise=last
let lo_settle_us = (lo_cross - 0.1u)*1e6
let hi_settle_us = (hi_cross - 10.1u)*1e6
let lo_error_mv = (force_lo_v - 0.6)*1e3
let hi_error_mv = (force_hi_v - 1.1)*1e3
meas tran vref_v find v(vref) at=19.9u
echo "filter.force_lo_v = $&force_lo_v"
echo "filter.force_hi_v = $&force_hi_v"
echo "filter.force_lo_error_mv = $&lo_error_mv"
echo "filter.force_hi_error_mv = $&hi_error_mv"
echo "filter.vref_v = $&vref_v"
echo "filter.force_lo_settle_us = $&lo_settle_us"
echo "filter.force_hi_settle_us = $&hi_settle_us"

* standby droop at 125 c
* c1 and vctrl start at 1.0 v, the switch opens at 1 us
option temp=125
alter vbias dc = 1.0
alter @vforce_lo[pwl] = [ 0 0 1 0 ]
alter @vforce_hi[pwl] = [ 0 0 1 0 ]
alter @vconnect[pulse] = [ $vsup 0 1u 100p 100p 1 2 ]
tran 20n 101.5u
meas tran c1_before find v(xfilter.c1_plate) at=0.9u
meas tran c1_start find v(xfilter.c1_plate) at=1.5u
meas tran c1_end find v(xfilter.c1_plate) at=101.5u
meas tran vctrl_before find v(vctrl) at=0.9u
meas tran vctrl_after find v(vctrl) at=1.5u
let droop_mv = (c1_start - c1_end)*1e3
let c1_step_mv = (c1_start - c1_before)*1e3
let vctrl_step_mv = (vctrl_after - vctrl_before)*1e3
let leak_na = droop_mv*1e-3*$c1_value/100e-6*1e9
echo "filter.droop_mv = $&droop_mv"
echo "filter.leakage_na = $&leak_na"
echo "filter.injection_c1_mv = $&c1_step_mv"
echo "filter.injection_vctrl_mv = $&vctrl_step_mv"
.endc
.end
