chril detector reset pulse and filter passives for the behavioural model
.include ../build/kit/tt.spice
.include ../ip/chril_bias.spice
.include ../ip/chril_pfd.spice
.include ../ip/chril_pump.spice

* kit inverter pair as clock driver
.subckt fit_driver vdd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fit_driver

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* detector in lock, ref and fb together, pump code 4 into a held vctrl
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Xref vdd 0 clock_source ref fit_driver
Xfb vdd 0 clock_source fb fit_driver
Xbias_lock vdd 0 ib_lock ib_window_lock ib_ring_lock vref_lock chril_bias
Xpfd vdd 0 ref fb 0 up up_b dn dn_b chril_pfd
Xpump_lock vdd 0 up up_b dn dn_b high 0 0 high ib_lock vctrl_lock chril_pump
Vlock vctrl_lock 0 0.875
Cwire_up up 0 5f
Cwire_up_b up_b 0 5f
Cwire_dn dn 0 5f
Cwire_dn_b dn_b 0 5f

* passives as sized in chril_filter
Iresistor 0 r_top 10u
XRzero r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=38.3
Vc1 c1_top 0 dc 0 ac 1
XC1a c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1b c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1c c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1d c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1e c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1f c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1g c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1h c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1i c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1j c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1k c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1l c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1m c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1n c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1o c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1p c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1q c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1r c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1s c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1t c1_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=25.55
Vc2 c2_top 0 dc 0 ac 1
XC2a c2_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC2b c2_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24.75

.option method=trap num_threads=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* passives
op
let resistance = v(r_top)/10u
echo "resistance = $&resistance"
ac lin 1 1meg 1meg
let c1_value = abs(imag(i(vc1)))/(2*pi*1meg)
let c2_value = abs(imag(i(vc2)))/(2*pi*1meg)
echo "c1 = $&c1_value"
echo "c2 = $&c2_value"

* detector pulse in lock, the second pulse, because the first follows the start-up
* steps of 10 ps read the pulses within 0.3 ps of 5 ps steps, and the record ends past the second pulse
tran 5p 23n 0 10p
wrdata pulse.txt v(up) v(dn)
.endc
.end
