.subckt chril_filter vdd vss vctrl c1_connect force_lo force_hi vref

* zero resistor, 9.1 kohm at tt
XRzero vctrl series vss sky130_fd_pr__res_high_po w=1.41 l=38.3

* standby switch
* low threshold on both sides, otherwise the gate closes near 0.9 v at ss and -40 c
XMsn series connect c1_plate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsp series connect_b c1_plate vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* half-size dummies on the c1 side
* they take back the channel charge that the switch dumps onto c1 when it opens
XMdn c1_plate connect_b c1_plate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMdp c1_plate connect c1_plate vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch drivers
* two stages so both switch gates move together
XMcin1 connect_b c1_connect vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcip1 connect_b c1_connect vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMcin2 connect connect_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcip2 connect connect_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* c1, 36 pf
* the last unit is trimmed for the switch and wire capacitance on c1_plate
XC1a c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1b c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1c c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1d c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1e c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1f c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1g c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1h c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1i c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1j c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1k c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1l c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1m c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1n c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1o c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1p c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1q c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1r c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1s c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC1t c1_plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25.55

* c2, 3.6 pf on the whole vctrl node
* trimmed for the 0.30 pf that the switches, pump, v-to-i, window and wires add at tt (model's load deck)
XC2a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC2b vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=24.75

* forcing enable
XMenn1 force_enable_b force_lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenn2 force_enable_b force_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenp1 force_enable_b force_lo nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMenp2 nor_mid force_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMenn3 force_enable force_enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenp3 force_enable force_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* tap select inverter
XMhin force_hi_b force_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhip force_hi_b force_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* vref buffer
* the tail is set from vdd through a resistor, which is enough for a follower whose accuracy comes from its gain
XRbuffer_bias vdd buffer_bias vss sky130_fd_pr__res_high_po w=0.35 l=300  $ about 4 uA
XMbuffer_bias buffer_bias buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_tail buffer_tail buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy
XMbuffer_in1 buffer_mirror ladder_top buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2 for about 1 mv of offset
XMbuffer_in2 buffer_gate vref buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbuffer_load1 buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt leaves the input pair its drain headroom at 1.71 v
XMbuffer_load2 buffer_gate buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_pass ladder_top buffer_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 145 uA with 0.5 v across it at 1.71 v
XCbuffer_miller buffer_gate ladder_top sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pf, dominant pole on buffer_gate
* the bleed keeps the pass device conducting while the ladder is off, so the loop stays closed
XMbuffer_bleed ladder_top buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder enable
* wide so that its few ohms move tap_lo by under 1 mv
XMladn ladder_bottom force_enable vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ladder, 12 equal units of 700 ohm
* 1 unit above tap_hi, 5 between the taps, 6 below tap_lo, so the taps are 11/12 and 1/2 of vref
XRu1 ladder_top tap_hi vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu2 tap_hi ladder_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu3 ladder_2 ladder_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu4 ladder_3 ladder_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu5 ladder_4 ladder_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu6 ladder_5 tap_lo vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu7 tap_lo ladder_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu8 ladder_7 ladder_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu9 ladder_8 ladder_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu10 ladder_9 ladder_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu11 ladder_10 ladder_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.89
XRu12 ladder_11 ladder_bottom vss sky130_fd_pr__res_high_po w=2.85 l=4.735  $ shortened by the enable switch

* tap switches
* the ladder floats at vref while disabled, so the nfets sit well below threshold
XMtln tap_lo force_lo vctrl vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMthn tap_hi force_hi vctrl vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tap_hi pfet pair
* a single pfet leaks from the floating ladder into vctrl when hot, so two are stacked and
* their middle is grounded while off, which leaves the vctrl side with its gate above its source
XMthp1 tap_hi force_hi_b hi_middle vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMthp2 hi_middle force_hi_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMthc hi_middle force_hi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wires
Cwire_vctrl vctrl vss 15f
Cwire_series series vss 5f
Cwire_c1_plate c1_plate vss 20f
Cwire_connect connect vss 3f
Cwire_connect_b connect_b vss 3f
Cwire_tap_lo tap_lo vss 5f
Cwire_tap_hi tap_hi vss 5f
Cwire_hi_middle hi_middle vss 3f
Cwire_force_enable force_enable vss 3f
Cwire_force_enable_b force_enable_b vss 3f
Cwire_ladder_top ladder_top vss 10f
Cwire_buffer_gate buffer_gate vss 3f
Cwire_vref vref vss 5f

.ends chril_filter
