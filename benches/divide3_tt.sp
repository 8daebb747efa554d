chril_divide3 ratio, free-running rate and lock range against a stand-in ring bias
.include ../build/kit/tt.spice
.include ../ip/chril_divide3.spice

* stand-in ring bias: one starving pfet and nfet of the ring, diode connected
* 300 uA is taken as the starving current at band 2 and 1050 MHz
Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
XMbiasp bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbiasn bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Istarve_p bias_p 0 300u
Istarve_n vdd bias_n 300u
Cwire_bias_p bias_p 0 10f
Cwire_bias_n bias_n 0 10f

Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* injection: 50 ps edges through two small inverters
Vsource source 0 pulse(0 {vdd} 0 50p 50p 426p 952p)
XMs1p source_b source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n source_b source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p inject source_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2n inject source_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_inject inject 0 15f

Xdivide3 vdd_divider 0 inject bias_p bias_n band2 band1 band0 hold out3 chril_divide3

* counter clock input and wire
Ccounter out3 0 10f
Cwire_out3 out3 0 10f

.option method=trap

.control
set noaskquit
let bits2 = vector(3)
let bits1 = vector(3)
let bits0 = vector(3)
let edge = vector(2)
let good = 1
let bad = 0
let x = 1
let f0 = 1
let stride = 0
let count = 0
let phase = 0
let locked = 0
let free = 0
let period_low = 0
let e1 = -1
let e2 = -1
let e9 = -1
op
let supply = v(vdd)
let half = supply/2
set half = "$&half"
set supply = "$&supply"
let const.bits2[0] = 0
let const.bits1[0] = supply
let const.bits0[0] = supply
let const.bits2[1] = 0
let const.bits1[1] = 0
let const.bits0[1] = 0
let const.bits2[2] = supply
let const.bits1[2] = supply
let const.bits0[2] = supply

* out3 during hold
tran 20p 2n
meas tran hold_out3 find v(out3) at=1.9n
echo "divide3.hold_out3_v = $&hold_out3"

* points: band 2, band 0, band 3 at the same starving current
foreach point 0 1 2
  let b2 = bits2[$point]
  let b1 = bits1[$point]
  let b0 = bits0[$point]
  alter vband2 dc = $&b2
  alter vband1 dc = $&b1
  alter vband0 dc = $&b0

* free running, inject held low then high
* the mean of the two periods is taken as the free-running period
  alter @vsource[pulse] = [ 0 0 0 50p 50p 1n 2n ]
  tran 20p 60n
  meas tran t_a when v(out3)=$half rise=2
  meas tran t_b when v(out3)=$half rise=6
  let const.period_low = (t_b - t_a)/4
  alter @vsource[pulse] = [ $supply $supply 0 50p 50p 1n 2n ]
  tran 20p 60n
  meas tran t_a when v(out3)=$half rise=2
  meas tran t_b when v(out3)=$half rise=6
  let const.free = 2/(period_low + (t_b - t_a)/4)
  let const.f0 = 3*free
  let free_mhz = free/1e6
  let free_ring_mhz = f0/1e6
  if $point = 0
    echo "divide3.free_mhz = $&free_mhz"
    echo "divide3.free_ring_mhz = $&free_ring_mhz"
  end
  if $point = 1
    echo "divide3.band0.free_mhz = $&free_mhz"
    echo "divide3.band0.free_ring_mhz = $&free_ring_mhz"
  end
  if $point = 2
    echo "divide3.band3.free_mhz = $&free_mhz"
    echo "divide3.band3.free_ring_mhz = $&free_ring_mhz"
  end

* lock edges by outward steps and three halvings
  foreach side 0 1
    if $side = 0
      let const.stride = -0.03
    else
      let const.stride = 0.04
    end
    let const.good = 1
    let const.bad = 0
    let const.count = 0
    let const.phase = 0
    let const.x = 1 + stride
    while count < 24
      let fin = f0*x
      let period = 1/fin
      let width = period/2 - 50p
      alter @vsource[pulse] = [ 0 $supply 0 50p 50p $&width $&period ]
      let tstop = 120*period
      let tstep = period/50
      let window = tstop - 27*period
      set window = "$&window"
      set period = "$&period"
      tran $&tstep $&tstop
      let const.e1 = -1
      let const.e2 = -1
      let const.e9 = -1
      meas tran e1 when v(out3)=$half rise=1 td=$window
      meas tran e2 when v(out3)=$half rise=2 td=$window
      meas tran e9 when v(out3)=$half rise=9 td=$window
      let const.locked = 0
      if e9 > 0
        if abs(e2 - e1 - 3*$period) < 0.03*$period
          if abs(e9 - e1 - 24*$period) < 0.05*$period
            let const.locked = 1
          end
        end
      end
      if phase = 0
        if locked = 1
          let const.good = x
          let const.x = x + stride
        else
          let const.bad = x
          let const.phase = 1
          let const.x = (good + bad)/2
        end
      else
        if locked = 1
          let const.good = x
        else
          let const.bad = x
        end
        let const.x = (good + bad)/2
        let const.phase = phase + 1
        if phase > 3
          break
        end
      end
      let const.count = count + 1
    end
    let const.edge[$side] = good*f0/1e6
  end
  let lock_low = edge[0]
  let lock_high = edge[1]
  if $point = 0
    echo "divide3.lock_low_mhz = $&lock_low"
    echo "divide3.lock_high_mhz = $&lock_high"
  end
  if $point = 1
    echo "divide3.band0.lock_low_mhz = $&lock_low"
    echo "divide3.band0.lock_high_mhz = $&lock_high"
  end
  if $point = 2
    echo "divide3.band3.lock_low_mhz = $&lock_low"
    echo "divide3.band3.lock_high_mhz = $&lock_high"
  end
end

* ratio and power at band 2, 1050 MHz
alter vband2 dc = 0
alter vband1 dc = $supply
alter vband0 dc = $supply
alter @vsource[pulse] = [ 0 $supply 0 50p 50p 426.19p 952.38p ]
tran 19p 250n
meas tran e_first when v(out3)=$half rise=1 td=60n
meas tran e_last when v(out3)=$half rise=61 td=60n
meas tran i_first when v(inject)=$half rise=1 td=60n
meas tran i_last when v(inject)=$half rise=181 td=60n
let ratio = (e_last - e_first)/(60*(i_last - i_first)/180)
let ratio = floor(ratio*1000 + 0.5)/1000
echo "divide3.ratio = $&ratio"
meas tran supply_current avg i(vdivider) from=60n to=250n
let power_mw = -supply_current*$supply*1e3
echo "divide3.power_mw = $&power_mw"
.endc
.end
