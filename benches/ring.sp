chril ring tuning with its loop loads over band, temperature and vctrl
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice
.include ../ip/chril_counter.spice
.include ../ip/chril_buffer.spice

.param band_first=0
.param band_last=3
.param temp_count=0
.param temp_0=27
.param temp_1=27
.param temp_2=27
.param vctrl_count=10
.param vctrl_0=0.4
.param vctrl_1=0.45
.param vctrl_2=0.6
.param vctrl_3=0.75
.param vctrl_4=0.875
.param vctrl_5=1.0
.param vctrl_6=1.1
.param vctrl_7=1.2
.param vctrl_8=1.3
.param vctrl_9=1.35
.param vctrl_10=0
.param vctrl_11=0
.param vctrl_12=0
.param vctrl_13=0
.param vctrl_14=0
.param vctrl_15=0
.param vctrl_16=0
.param vctrl_17=0
.param vctrl_18=0
.param vctrl_19=0
.param vctrl_20=0
.param vctrl_21=0
.param vctrl_22=0
.param vctrl_23=0
.param f_guess=350e6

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

.option method=trap num_threads=1
.save v(ring_out)
.csparam supply={vdd}
.csparam band_first={band_first}
.csparam band_last={band_last}
.csparam temp_count={temp_count}
.csparam temp_0={temp_0}
.csparam temp_1={temp_1}
.csparam temp_2={temp_2}
.csparam vctrl_count={vctrl_count}
.csparam vctrl_0={vctrl_0}
.csparam vctrl_1={vctrl_1}
.csparam vctrl_2={vctrl_2}
.csparam vctrl_3={vctrl_3}
.csparam vctrl_4={vctrl_4}
.csparam vctrl_5={vctrl_5}
.csparam vctrl_6={vctrl_6}
.csparam vctrl_7={vctrl_7}
.csparam vctrl_8={vctrl_8}
.csparam vctrl_9={vctrl_9}
.csparam vctrl_10={vctrl_10}
.csparam vctrl_11={vctrl_11}
.csparam vctrl_12={vctrl_12}
.csparam vctrl_13={vctrl_13}
.csparam vctrl_14={vctrl_14}
.csparam vctrl_15={vctrl_15}
.csparam vctrl_16={vctrl_16}
.csparam vctrl_17={vctrl_17}
.csparam vctrl_18={vctrl_18}
.csparam vctrl_19={vctrl_19}
.csparam vctrl_20={vctrl_20}
.csparam vctrl_21={vctrl_21}
.csparam vctrl_22={vctrl_22}
.csparam vctrl_23={vctrl_23}
.csparam f_guess={f_guess}

.control
set noaskquit
set numdgt=8
let half = supply/2
let vctrl_values = vector(24)
let temp_values = vector(3)
let vctrl_values[0] = vctrl_0
let vctrl_values[1] = vctrl_1
let vctrl_values[2] = vctrl_2
let vctrl_values[3] = vctrl_3
let vctrl_values[4] = vctrl_4
let vctrl_values[5] = vctrl_5
let vctrl_values[6] = vctrl_6
let vctrl_values[7] = vctrl_7
let vctrl_values[8] = vctrl_8
let vctrl_values[9] = vctrl_9
let vctrl_values[10] = vctrl_10
let vctrl_values[11] = vctrl_11
let vctrl_values[12] = vctrl_12
let vctrl_values[13] = vctrl_13
let vctrl_values[14] = vctrl_14
let vctrl_values[15] = vctrl_15
let vctrl_values[16] = vctrl_16
let vctrl_values[17] = vctrl_17
let vctrl_values[18] = vctrl_18
let vctrl_values[19] = vctrl_19
let vctrl_values[20] = vctrl_20
let vctrl_values[21] = vctrl_21
let vctrl_values[22] = vctrl_22
let vctrl_values[23] = vctrl_23
let temp_values[0] = temp_0
let temp_values[1] = temp_1
let temp_values[2] = temp_2

* header temperature unless a list is given
let temp_runs = temp_count
if temp_count = 0
  let temp_runs = 1
end

* the step and stop of each run follow the last frequency, so the first vctrl must be the lowest
* the first run allows for twice the guess
let f_last = f_guess
let reach = 2
let floor = 1.6
let f_first_band = f_guess
let f_first_temp = f_guess
let t_index = 0
while t_index < temp_runs
  if temp_count > 0
    let celsius = temp_values[t_index]
    option temp=$&celsius
  end

  let band = band_first
  while band <= band_last
    let bit0 = supply*(band >= 1)
    let bit1 = supply*(band >= 2)
    let bit2 = supply*(band >= 3)
    alter vband0 dc = $&bit0
    alter vband1 dc = $&bit1
    alter vband2 dc = $&bit2

    let v_index = 0
    while v_index < vctrl_count
      let volts = vctrl_values[v_index]
      alter vctrl dc = $&volts

      * 50 steps a cycle up to reach times the last frequency, and a limit of 16 ns of start-up
      * and twenty cycles down to 1/floor of it
      let step = 1/(50*reach*f_last)
      let stop = 16n + 20*floor/f_last

      * the run pauses at every crossing of ring_out and is left at the tenth fall, just past the
      * last edge measured below. A resume after the limit would start the run again, so the time
      * is checked first. The first pause prints "Too many iterations without convergence", a message
      * left from the operating point's first attempt before gmin stepping, not an error
      let crossings = 0
      let pauses = 0
      stop when v(ring_out) > $&half
      tran $&step $&stop 0 $&step
      while pauses < 24
        let pauses = pauses + 1
        let now = time[length(time) - 1]
        if now > stop - step
          break
        end
        let crossings = crossings + 1
        if crossings >= 20
          break
        end
        delete all
        if crossings % 2 = 1
          stop when v(ring_out) < $&half
        else
          stop when v(ring_out) > $&half
        end
        resume
      end
      delete all

      * six periods, two cycles of the divide-by-3, from the fourth rising edge
      let t_start = 0
      let t_first = 0
      let t_last = 0
      meas tran t_start when v(ring_out)=$&half rise=3
      let t_window = t_start + 10p
      meas tran t_first when v(ring_out)=$&half rise=1 td=$&t_window
      meas tran t_last when v(ring_out)=$&half rise=7 td=$&t_window
      let frequency = 6/(t_last - t_first)
      let f_last = frequency
      let reach = 1.35
      let floor = 1.3
      if v_index = 0
        let f_first_band = frequency
        if band = band_first
          let f_first_temp = frequency
        end
      end
      set b = "$&band"
      set t = "$&t_index"
      set v = "$&v_index"
      echo "f_b{$b}_t{$t}_v{$v} = $&frequency"
      echo "end_b{$b}_t{$t}_v{$v} = $&now"
      echo "limit_b{$b}_t{$t}_v{$v} = $&stop"
      destroy all
      let v_index = v_index + 1
    end

    * the next band starts at the lowest vctrl again
    let f_last = f_first_band
    let band = band + 1
  end
  * a new temperature may move the ring by half
  let f_last = f_first_temp
  let reach = 1.6
  let floor = 1.6
  let t_index = t_index + 1
end
.endc
.end
