.subckt chril_filter vdd vss vctrl c1_connect force_lo force_hi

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

* c2, 3.6 pf
* trimmed for the tap switch junctions and wire on vctrl
XC2a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
XC2b vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.54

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

* ladder end switches
* wide so their few tens of ohms barely move the tap fractions
XMladp ladder_top force_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMladn ladder_bottom force_enable vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ladder, 18 equal units of 500 ohm
* 7 units above tap_hi, 5 between the taps, 6 below tap_lo
XRu1 ladder_top ladder_1 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu2 ladder_1 ladder_2 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu3 ladder_2 ladder_3 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu4 ladder_3 ladder_4 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu5 ladder_4 ladder_5 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu6 ladder_5 ladder_6 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu7 ladder_6 tap_hi vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu8 tap_hi ladder_8 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu9 ladder_8 ladder_9 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu10 ladder_9 ladder_10 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu11 ladder_10 ladder_11 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu12 ladder_11 tap_lo vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu13 tap_lo ladder_13 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu14 ladder_13 ladder_14 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu15 ladder_14 ladder_15 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu16 ladder_15 ladder_16 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu17 ladder_16 ladder_17 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XRu18 ladder_17 ladder_bottom vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* tap switches
* the ladder floats near vdd while disabled, so the nfets sit well below threshold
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

.ends chril_filter
