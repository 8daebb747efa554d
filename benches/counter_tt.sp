chril_counter testbench, typical corner
.include ../build/kit/tt.spice
.include ../ip/chril_counter.spice

.param period=2.857n
.param msel1=0
.param msel0=0
.param release={3.333*period}
* m_sel steps at change, which lies beyond the run unless a test sets it
.param change=1

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vclock vclock 0 {vdd}

* clock, 67% duty through two inverters
Vsource source 0 pulse(0 {vdd} {period} 60p 60p {0.667*period-60p} {period})
XMp1 clock_b source vdrive vdrive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 clock_b source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 clock clock_b vclock vclock sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 clock clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* controls
Vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Rhold hold_source hold 1k
Vsel1 sel1_source 0 pwl(0 {vdd*msel1} {change} {vdd*msel1} {change+100p} {vdd*(1-msel1)})
Rsel1 sel1_source m_sel1 1k
Vsel0 sel0_source 0 pwl(0 {vdd*msel0} {change} {vdd*msel0} {change+100p} {vdd*(1-msel0)})
Rsel0 sel0_source m_sel0 1k

Xcounter vdd 0 clock m_sel1 m_sel0 hold fb chril_counter
Cload fb 0 15f

.option method=trap num_threads=1
.control
set frequencies = ( 350e6 600e6 )
let selections = vector(4)
foreach frequency $frequencies
  let per = 1/$frequency
  let mhz = $frequency/1e6
  alterparam period = $&per
  foreach m 4 5 6 7
    let sel = $m - 4
    let s1 = floor(sel/2)
    let s0 = sel - 2*s1
    alterparam msel1 = $&s1
    alterparam msel0 = $&s0
    alterparam change = 1
    reset
    let stop = (6 + 3*$m)*per
    let step = per/100
    tran $&step $&stop
    let half = v(vdd)[0]/2
    let release = 3.333*per
    meas tran fb1 when v(fb)=$&half rise=1
    meas tran fb2 when v(fb)=$&half rise=2
    meas tran fb3 when v(fb)=$&half rise=3
    meas tran first when v(clock)=$&half rise=1 from=$&release
    meas tran end1 when v(clock)=$&half rise=last to=$&fb1
    meas tran end2 when v(clock)=$&half rise=last to=$&fb2
    let ratio = floor(1000*(fb3 - fb2)/per + 0.5)/1000
    let count = floor((end1 - first)/per + 0.5) + 1
    let latency = floor((fb2 - end2)*1e13 + 0.5)/10
    echo "counter.ratio_m{$m}_{$&mhz}mhz = $&ratio"
    echo "counter.latency_ps_m{$m}_{$&mhz}mhz = $&latency"
    echo "counter.first_count_m{$m}_{$&mhz}mhz = $&count"
    if $m = 7
      meas tran icounter avg i(Vdd) from=$&fb1 to=$&fb3
      meas tran iclock avg i(Vclock) from=$&fb1 to=$&fb3
      let power = floor(-1e7*icounter*v(vdd)[0] + 0.5)/10
      let clock_power = floor(-1e7*iclock*v(vdd)[0] + 0.5)/10
      echo "counter.power_uw_m7_{$&mhz}mhz = $&power"
      echo "counter.clock_driver_power_uw_m7_{$&mhz}mhz = $&clock_power"
    end
  end
end

* ratio change from 4 to 7 in the middle of a count
alterparam msel1 = 0
alterparam msel0 = 0
let per = 1/600e6
alterparam period = $&per
let change = 12.5*per
alterparam change = $&change
reset
let stop = 30*per
let step = per/100
tran $&step $&stop
let half = v(vdd)[0]/2
meas tran fb2 when v(fb)=$&half rise=2
meas tran fb3 when v(fb)=$&half rise=3
meas tran fb4 when v(fb)=$&half rise=4
let before = floor((fb3 - fb2)/per + 0.5)
let after = floor((fb4 - fb3)/per + 0.5)
echo "counter.change_period_current = $&before"
echo "counter.change_period_next = $&after"
.endc
.end
