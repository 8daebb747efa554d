chril_pump up and down currents of every code, fed by chril_bias, and the chril_window load on vctrl
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_window.spice

.param count=3
.param point0=0.4
.param point1=0.875
.param point2=1.35
.param point3=0
.param point4=0
.param point5=0
.param point6=0
.param point7=0
.param fref=50e6

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}
Vup up 0 0
Vup_b up_b 0 {vdd}
Vdn dn 0 0
Vdn_b dn_b 0 {vdd}
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Venable enable 0 {vdd}
Vhold hold 0 0.875 ac 1

Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 enable ib_pump out chril_pump
Vsense hold out 0

* ring bias leg in place of its block
XMring_load ib_ring ib_ring bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window on the held output through its own sense source
Xwindow vdd 0 window_in vref ib_window vc_low vc_high chril_window
Vwindow_sense hold window_in 0

.csparam supply={vdd}
.csparam count={count}
.csparam point0={point0}
.csparam point1={point1}
.csparam point2={point2}
.csparam point3={point3}
.csparam point4={point4}
.csparam point5={point5}
.csparam point6={point6}
.csparam point7={point7}
.csparam fref={fref}

* every operating point here ends in gmin stepping, so the plain first attempt is skipped
.option noopiter num_threads=1
.control
let levels = vector(8)
let levels[0] = point0
let levels[1] = point1
let levels[2] = point2
let levels[3] = point3
let levels[4] = point4
let levels[5] = point5
let levels[6] = point6
let levels[7] = point7

* sourced and sunk current of each code at each point
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let level2 = supply*bit2
  let level1 = supply*bit1
  let level0 = supply*bit0
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  let index = 0
  while index < count
    let point = levels[index]
    alter vhold dc = $&point
    alter vup dc = $&supply
    alter vup_b dc = 0
    alter vdn dc = 0
    alter vdn_b dc = $&supply
    op
    let sourced = -i(vsense)
    echo "source $&code $&point $&sourced"
    alter vup dc = 0
    alter vup_b dc = $&supply
    alter vdn dc = $&supply
    alter vdn_b dc = 0
    op
    let sunk = i(vsense)
    echo "sink $&code $&point $&sunk"
    destroy all
    let index = index + 1
  end
  let code = code + 1
end

* leakage with the pump disabled
alter vhold dc = $&point0
alter venable dc = 0
op
let leak = -i(vsense)
echo "disabled source $&leak"
alter vup dc = $&supply
alter vup_b dc = 0
alter vdn dc = 0
alter vdn_b dc = $&supply
op
let leak = i(vsense)
echo "disabled sink $&leak"

* window input capacitance at the last point and the reference frequency
let last = levels[count-1]
alter vhold dc = $&last
ac lin 1 $&fref $&fref
let window_load = imag(i(vwindow_sense))/(2*pi*fref)
echo "window_load_f = $&window_load"
.endc
.end
