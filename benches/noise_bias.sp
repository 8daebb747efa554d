chril starving bias noise referred to vctrl, V-to-I, ctat and ptat offset, bias block
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_ring.spice
.include ../ip/chril_divide3.spice

.param band2=1
.param band1=1
.param band0=1
.param vctrl_set=1.0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl_set} ac 1
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}
Vring_enable ring_enable 0 {vdd}
Vhold hold 0 0

Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
XMpump_load ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwindow_load ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xring vdd 0 vctrl band2 band1 band0 ring_enable ib_ring ring_out bias_p bias_n chril_ring
Xdivide3 vdd 0 ring_out bias_p bias_n band2 band1 band0 hold out3 chril_divide3
Cwire_ring_out ring_out 0 15f
Cwire_out3 out3 0 10f

* stages held mid-rail, because the gates on bias_p and bias_n see no difference and the
* operating point of a free ring has no stable solution
Vhold1 xring.stage_1 0 {vdd/2}
Vhold2 xring.stage_2 0 {vdd/2}
Vhold3 xring.stage_3 0 {vdd/2}

* the ring's delay splits between its pull-up and pull-down, so each starving gate is weighted
* for half of vctrl's own effect, and sense follows vctrl one to one at low frequency
* the 250 khz filter is shorted for the second run only, to show what it removes
Rfilter_short ib_ring xring.ib_filtered 1e12 noisy=0

Esense_n sense sense_mid bias_n 0 1
Esense_p sense_mid 0 bias_p 0 1

.option noopiter num_threads=1

.control
set filetype=ascii
op
ac lin 1 1k 1k
let gain_n = real(v(bias_n))
let gain_p = real(v(bias_p))
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"
let weight_n = 0.5/gain_n
let weight_p = 0.5/gain_p
alter esense_n gain = $&weight_n
alter esense_p gain = $&weight_p
ac lin 1 1k 1k
let sense_gain = real(v(sense))
echo "sense_gain = $&sense_gain"
noise v(sense) vctrl dec 10 1k 100meg 1
setplot previous
write noise_bias.raw all
alter rfilter_short = 1e-3
noise v(sense) vctrl dec 10 1k 100meg 1
setplot previous
write noise_bias_unfiltered.raw all
.endc
.end
