chril_ring tuning, power and start from the operating point
.include ../build/kit/tt.spice
.include ../ip/chril_ring.spice

Vsupply vdd 0 {vdd}
Vctrl vctrl 0 0.875
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Venable enable 0 {vdd}
Rbias ib_ring bias_sink 100k
Ibias bias_sink 0 10u

Xring vdd 0 vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n chril_ring
Cload ring_out 0 35f

.option method=trap

.control
set noaskquit
let vctrl_values = vector(5)
let vctrl_values[0] = 0.4
let vctrl_values[1] = 0.6
let vctrl_values[2] = 0.875
let vctrl_values[3] = 1.1
let vctrl_values[4] = 1.35
let freq = 0*vector(20)
let band_high = 0*vector(12)
let step = 0
let v_lock2 = 0
let v_lock3 = 0
let supply = 0

op
let const.supply = v(vdd)
let half = const.supply/2
set half = "$&half"
let const.band_high[3] = const.supply
let const.band_high[6] = const.supply
let const.band_high[7] = const.supply
let const.band_high[9] = const.supply
let const.band_high[10] = const.supply
let const.band_high[11] = const.supply

* band and vctrl sweep
foreach b 0 1 2 3
  let high0 = band_high[3*$b]
  let high1 = band_high[3*$b + 1]
  let high2 = band_high[3*$b + 2]
  alter vband0 dc = $&high0
  alter vband1 dc = $&high1
  alter vband2 dc = $&high2
  let const.step = 0
  foreach label 0p4 0p6 0p875 1p1 1p35
    let vc = vctrl_values[step]
    alter vctrl dc = $&vc
    tran 10p 60n 0 10p
    let t_first = 0
    let t_last = 0
    let t_settled = 0
    meas tran t_settled when v(ring_out)=$half rise=4
    let t_window = t_settled + 2n
    meas tran t_first when v(ring_out)=$half rise=1 td=$&t_window
    meas tran t_last when v(ring_out)=$half rise=8 td=$&t_window
    let f = 7/(t_last - t_first)/1e6
    if t_last = 0
      let f = 0
    end
    let const.freq[5*$b + step] = f
    echo "ring.f_b{$b}_v{$label}_mhz = $&f"
    let const.step = const.step + 1
  end
end

* range and overlap
let f_lowest = freq[0]
let f_highest = freq[19]
echo "ring.f_lowest_mhz = $&f_lowest"
echo "ring.f_highest_mhz = $&f_highest"
let overlap_least = 100
foreach b 0 1 2
  let low_top = freq[5*$b + 4]
  let high_bottom = freq[5*$b + 5]
  let high_top = freq[5*$b + 9]
  let overlap = 100*(low_top - high_bottom)/(high_top - high_bottom)
  if overlap < overlap_least
    let overlap_least = overlap
  end
end
echo "ring.overlap_least_pct = $&overlap_least"

* 1050 mhz in bands 2 and 3, log interpolation
let target = ln(1050)
foreach b 2 3
  let v_lock = 0
  let k_lock = 0
  foreach segment 0 1 2 3
    let f_below = freq[5*$b + $segment]
    let f_above = freq[5*$b + $segment + 1]
    let v_below = vctrl_values[$segment]
    let v_above = vctrl_values[$segment + 1]
    if f_below <= 1050 & f_above > 1050
      let k_lock = (ln(f_above) - ln(f_below))/(v_above - v_below)
      let v_lock = v_below + (target - ln(f_below))/k_lock
    end
  end
  echo "ring.vctrl_1050_b{$b}_v = $&v_lock"
  echo "ring.k_1050_b{$b}_per_v = $&k_lock"
  if $b = 2
    let const.v_lock2 = v_lock
  end
  if $b = 3
    let const.v_lock3 = v_lock
  end
end

* power at 1050 mhz, band 2 or else band 3
let high = const.supply
alter vband0 dc = $&high
alter vband1 dc = $&high
alter vband2 dc = 0
let vc = v_lock2
if v_lock2 = 0
  alter vband2 dc = $&high
  let vc = v_lock3
end
alter vctrl dc = $&vc
op
let starve = 2e6*@m.xring.xmrefn.msky130_fd_pr__nfet_01v8[id]
echo "ring.starve_1050_ua = $&starve"
tran 10p 60n 0 10p
let t_settled = 0
meas tran t_settled when v(ring_out)=$half rise=4
let t_window = t_settled + 2n
meas tran t_first when v(ring_out)=$half rise=1 td=$&t_window
meas tran t_last when v(ring_out)=$half rise=8 td=$&t_window
meas tran supply_current avg i(vsupply) from=t_first to=t_last
let f = 7/(t_last - t_first)/1e6
let power = -supply_current*const.supply*1e3
echo "ring.f_power_point_mhz = $&f"
echo "ring.power_mw = $&power"
.endc
.end
