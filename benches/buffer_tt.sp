chril_buffer testbench, typical corner
.include ../build/kit/tt.spice
.include ../ip/chril_buffer.spice

.param period={1/1050e6}

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* ring stand-in, 50% duty through two small inverters
Vsource source 0 pulse(0 {vdd} {period} 60p 60p {0.5*period-60p} {period})
XMp1 in_b source vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 in_b source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 in in_b vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 in in_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable toggles at phases unrelated to in
Venable enable_source 0 pwl(0 0 3.13n 0 3.23n {vdd} 25.71n {vdd} 25.81n 0 31.47n 0 31.57n {vdd}
+ 36.02n {vdd} 36.12n 0 40.90n 0 41.00n {vdd} 45.33n {vdd} 45.43n 0)
Renable enable_source enable 1k

Xbuffer vdd 0 in enable out chril_buffer
Cload out 0 0.5p

.option method=trap num_threads=1
.tran 2p 50n 0 10p

.control
run
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* steady figures, enabled from 3.2 to 25.7 ns
meas tran start when v(out)=$&half rise=1 from=10n
meas tran fall1 when v(out)=$&half fall=1 from=$&start
meas tran finish when v(out)=$&half rise=11 from=10n
let duty = floor(1e4*(fall1 - start)/((finish - start)/10) + 0.5)/100
echo "buffer.duty_pct = $&duty"
meas tran in_start when v(in)=$&half rise=1 from=10n
meas tran in_fall when v(in)=$&half fall=1 from=$&in_start
meas tran in_finish when v(in)=$&half rise=11 from=10n
let in_duty = floor(1e4*(in_fall - in_start)/((in_finish - in_start)/10) + 0.5)/100
echo "buffer.input_duty_pct = $&in_duty"
meas tran rise20 when v(out)=$&low rise=1 from=10n
meas tran rise80 when v(out)=$&high rise=1 from=$&rise20
meas tran fall80 when v(out)=$&high fall=1 from=10n
meas tran fall20 when v(out)=$&low fall=1 from=$&fall80
let rise = floor(1e13*(rise80 - rise20) + 0.5)/10
let fall = floor(1e13*(fall20 - fall80) + 0.5)/10
echo "buffer.rise_ps = $&rise"
echo "buffer.fall_ps = $&fall"
meas tran isupply avg i(Vdd) from=$&start to=$&finish
let power = floor(-1e5*isupply*v(vdd)[0] + 0.5)/100
echo "buffer.power_mw = $&power"

* every pulse at out, counted at 10% of the supply so that a runt is caught
let edge = 0.1*v(vdd)[0]
let shortest = 1
let pulses = 0
let k = 1
while k <= 100
  let width = -1
  meas tran width trig v(out) val=$&edge rise=$&k targ v(out) val=$&edge fall=$&k
  if width < 0
    break
  end
  if width < shortest
    let shortest = width
  end
  let pulses = pulses + 1
  let k = k + 1
end
let shortest_ps = floor(1e13*shortest + 0.5)/10
echo "buffer.pulses = $&pulses"
echo "buffer.shortest_high_ps = $&shortest_ps"
meas tran disabled_peak max v(out) from=27n to=31.4n
echo "buffer.disabled_peak_v = $&disabled_peak"
.endc
.end
