chril pump current noise into a held vctrl, both switches on as in the reset pulse, then both off
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pump.spice
.include ../ip/chril_window.spice

.param code2=1
.param code1=0
.param code0=0
.param vctrl_set=1.0

Vdd vdd 0 {vdd}
Vbench bench_vdd 0 {vdd}
Vup up 0 {vdd}
Vup_b up_b 0 0
Vdn dn 0 {vdd}
Vdn_b dn_b 0 0
Vcode2 code2 0 {vdd*code2}
Vcode1 code1 0 {vdd*code1}
Vcode0 code0 0 {vdd*code0}
Venable enable 0 {vdd}
Vhold hold 0 {vctrl_set} ac 1

Xbias vdd 0 ib_pump ib_window ib_ring vref chril_bias
Xpump vdd 0 up up_b dn dn_b code2 code1 code0 enable ib_pump out chril_pump
Vsense hold out 0
Hsense sense 0 Vsense 1

* ring bias leg in place of its block
XMring_load ib_ring ib_ring bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwindow vdd 0 hold vref ib_window vc_low vc_high chril_window

.csparam supply={vdd}
.option noopiter num_threads=1

.control
set filetype=ascii
op
noise v(sense) vhold dec 10 1k 100meg 1
setplot previous
write noise_pump_on.raw all
alter vup dc = 0
alter vup_b dc = $&supply
alter vdn dc = 0
alter vdn_b dc = $&supply
op
noise v(sense) vhold dec 10 1k 100meg 1
setplot previous
write noise_pump_off.raw all
.endc
.end
