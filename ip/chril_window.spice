.subckt chril_window vdd vss vctrl vref ib_window vc_low vc_high

* bias input, 10 ua sunk by the bias block
* low-threshold pfets throughout, a standard pfet needs about 1.1 v of gate drive at these currents
XMbias ib_window ib_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the low tail width, which then copies 5 uA
XMbias_p bias_n ib_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference amplifier
* long input pair for low offset, the feedback tap sits on the diode side
XMamp_in1 amp_mirror feedback amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMamp_in2 pass_gate vref amp_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMamp_load1 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_load2 pass_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_tail amp_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device, wide enough to stay in saturation with 0.36 v across it at 1.71 v
XMpass top pass_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* miller compensation
* the amplifier tail runs at about 0.6 ua so that the loop crosses well below the ladder and tap poles
XCmiller pass_gate top sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ladder, 22 kohm units
* 7 units to tap_low, 11 more to feedback, 1.25 to tap_high and 1 to top
* feedback at 18 units matches the bias's 1.2 v vref
* taps sit half a hysteresis inside 0.46 and 1.29 v so that the asserting edges land on them
XRunit1 ladder_1 vss vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit2 ladder_2 ladder_1 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit3 ladder_3 ladder_2 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit4 ladder_4 ladder_3 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit5 ladder_5 ladder_4 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit6 ladder_6 ladder_5 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit7 tap_low ladder_6 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit8 ladder_8 tap_low vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit9 ladder_9 ladder_8 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit10 ladder_10 ladder_9 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit11 ladder_11 ladder_10 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit12 ladder_12 ladder_11 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit13 ladder_13 ladder_12 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit14 ladder_14 ladder_13 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit15 ladder_15 ladder_14 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit16 ladder_16 ladder_15 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit17 ladder_17 ladder_16 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit18 feedback ladder_17 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit19 ladder_19 feedback vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit20 tap_high ladder_19 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit21 tap_high ladder_19 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit22 tap_high ladder_19 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit23 tap_high ladder_19 vss sky130_fd_pr__res_high_po w=0.69 l=45.6
XRunit24 top tap_high vss sky130_fd_pr__res_high_po w=0.69 l=45.6

* tap decoupling against comparator kickback, 0.5 pf each
XCtap_high tap_high vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCtap_low tap_low vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* high comparator, nfet pair for the 1.29 v common mode
* 16 um2 input devices keep the random offset near 1 mv
XMhigh_in1 high_left vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhigh_in2 high_right tap_high high_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhigh_tail high_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode loads with cross-coupled pair, the width ratio sets the hysteresis
* loads and output stages at l=2 halve the load mismatch that spreads the hysteresis
XMhigh_diode1 high_left high_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhigh_diode2 high_right high_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhigh_cross1 high_left high_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMhigh_cross2 high_right high_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
* single-ended output stage
XMhigh_out1 high_mirror high_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhigh_out2 high_stage high_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhigh_sink1 high_mirror high_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhigh_sink2 high_stage high_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhigh_invn vc_high high_stage vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMhigh_invp vc_high high_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* low comparator, pfet pair for the 0.46 v common mode
* the pair sits in its own well tied to the tail to keep its threshold low
XMlow_in1 low_left vctrl low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlow_in2 low_right tap_low low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlow_tail low_tail ib_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlow_diode1 low_left low_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_diode2 low_right low_right vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_cross1 low_left low_right vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMlow_cross2 low_right low_left vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMlow_out1 low_mirror low_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_out2 low_stage low_right vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_source1 low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlow_source2 low_stage low_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlow_inv1n low_stage_b low_stage vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlow_inv1p low_stage_b low_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMlow_inv2n vc_low low_stage_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlow_inv2p vc_low low_stage_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* estimated wires
Cwire_vctrl vctrl vss 10f
Cwire_vref vref vss 10f
Cwire_ib_window ib_window vss 5f
Cwire_bias_n bias_n vss 10f
Cwire_pass_gate pass_gate vss 3f
Cwire_top top vss 5f
Cwire_feedback feedback vss 3f
Cwire_tap_high tap_high vss 10f
Cwire_tap_low tap_low vss 10f
Cwire_high_left high_left vss 2f
Cwire_high_right high_right vss 2f
Cwire_high_stage high_stage vss 2f
Cwire_vc_high vc_high vss 5f
Cwire_low_left low_left vss 2f
Cwire_low_right low_right vss 2f
Cwire_low_stage low_stage vss 2f
Cwire_vc_low vc_low vss 5f

.ends chril_window
