chril ring tuning with its loop loads over band, temperature and vctrl
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.875
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vring_enable ring_enable 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vhold hold 0 0

* ring loads as in chril_analog
Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xdivide3 vdd 0 ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Cwire_ring_out ring_out 0 15f
Cwire_out3 out3 0 10f

* counter and buffer as their input charge
* each capacitor draws the charge that the block's input took over an edge at tt. Neither block
* feeds back into the ring, and with the capacitors the frequencies at tt and ss moved by at most 0.08%
Ccounter out3 0 20f $ counter clock pins, which load only out3 behind the divide-by-3
Cbuffer ring_out 0 10f $ buffer input stage, behind which the latches and driver load nothing here

* KLU as the linear solver, as in divider.sp: the waveforms move by round-off only, each run sooner
.option method=trap num_threads=1 klu
.save v(ring_out)
.csparam supply={vdd}

.control
set noaskquit
set numdgt=8
* the plain Newton attempt at the operating point fails at most points, so start with gmin stepping
option noopiter
let half = supply/2

* one entry a point: vctrl, band, temperature (the header's where fixed is 0), the earlier point
* whose frequency sets the step (-1 for the guess), and the step's reach and floor, after the start-up
* time and the count of periods read. chril.ring writes its own points in place of these, each list
* with a spare entry at the end
let point_count = 2
compose vctrl_values values (0.4) (1.35) (0)
compose band_values values (0) (0) (0)
compose temp_values values (27) (27) (0)
compose fixed_values values (0) (0) (0)
compose reference_values values (-1) (0) (0)
compose guess_values values (350e6) (0) (0)
compose reach_values values (2) (1.35) (0)
compose floor_values values (1.6) (1.3) (0)
let start_up = 22n
let periods = 6
* end of points

let frequencies = vector(point_count + 1)
let point = 0
while point < point_count
  if fixed_values[point] > 0
    let celsius = temp_values[point]
    option temp=$&celsius
  end
  let band = band_values[point]
  let bit0 = supply*(band >= 1)
  let bit1 = supply*(band >= 2)
  let bit2 = supply*(band >= 3)
  alter vband0 dc = $&bit0
  alter vband1 dc = $&bit1
  alter vband2 dc = $&bit2
  let volts = vctrl_values[point]
  alter vctrl dc = $&volts

  * 50 steps a cycle up to reach times the reference frequency, and a limit of twice the periods
  * and one more after the start-up down to 1/floor of it
  let reference = reference_values[point]
  if reference < 0
    let f_reference = guess_values[point]
  else
    let f_reference = frequencies[reference]
  end
  let reach = reach_values[point]
  let floor = floor_values[point]
  let step = 1/(50*reach*f_reference)
  let stop = start_up + 2*(periods + 1)*floor/f_reference

  * the period settles over about 20 ns after the ring's first edge at ss, behind the starving
  * reference's gates and the start-up kick, so the run pauses at the start-up time and then at every
  * crossing of ring_out, and is left at the last rise measured below. A resume after the limit would
  * start the run again, so the time is checked first
  let rises = 0
  let pauses = 0
  stop when time > $&start_up
  tran $&step $&stop 0 $&step
  while pauses < 2*periods + 6
    let pauses = pauses + 1
    let now = time[length(time) - 1]
    if now > stop - step
      break
    end
    let level = v(ring_out)[length(time) - 1]
    if level > half
      if pauses > 1
        let rises = rises + 1
      end
    end
    if rises > periods
      break
    end
    delete all
    if level > half
      stop when v(ring_out) < $&half
    else
      stop when v(ring_out) > $&half
    end
    resume
  end
  delete all

  * the periods from the first rising edge after the start-up
  let t_first = 0
  let t_last = 0
  let rise_last = periods + 1
  meas tran t_first when v(ring_out)=$&half rise=1 td=$&start_up
  meas tran t_last when v(ring_out)=$&half rise=$&rise_last td=$&start_up
  let frequency = 0
  if t_last > t_first
    let frequency = periods/(t_last - t_first)
  end
  let frequencies[point] = frequency
  set p = "$&point"
  echo "f_{$p} = $&frequency"
  echo "end_{$p} = $&now"
  echo "limit_{$p} = $&stop"
  destroy all
  let point = point + 1
end
.endc
.end
