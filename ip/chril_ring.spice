.subckt chril_ring vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n

* control inverters, minimum size
XMenp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb0p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ib_ring receiver, lvt for headroom under the bias mirror
XMib ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias noise filter, 264 kohm and 2.5 pF for a 240 khz pole
* the filter stays on the offset branch only, because a pole on bias_p or bias_n would sit inside the pll loop
XRf1 ib_ring filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRf2 filter_1 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRf3 filter_2 filter_3 vss sky130_fd_pr__res_high_po w=0.35 l=70
XRf4 filter_3 ib_filtered vss sky130_fd_pr__res_high_po w=0.35 l=70
XCf1 ib_filtered vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCf2 ib_filtered vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* offset, ptat part
* the standby switch sits after the mirror so that ib_filtered holds its level while enable is low
XMoff offset_top ib_filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a copy of ib_ring
XMoffen bias_n enable_b offset_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the ptat part is steered into a dummy diode in standby, not cut, because a mirror
* that drops out of saturation kicks about 2 mv onto the filtered gate at every enable
XMoffdump offset_dump enable offset_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdump offset_dump offset_dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset, ctat part
* ib_ring's ptat rise alone moved the ring 44 to 50% from -40 to 125 C. Two stacked diodes at low density
* set a gate at about two vgs, and the follower puts about one vgs across XRctat, which falls as the chip warms.
* The share of the two parts sets the ring's drift at 0.4 V, where the offset carries almost all the current.
XMctatfeed ctat_top ib_filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ib_ring copy
XMctathigh ctat_top ctat_top ctat_low vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion for a steep vgs slope
XMctatlow ctat_low ctat_low vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMctat vi_mirror ctat_top ctat_source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ denser than the diodes, so its vgs falls less
* the follower keeps running in standby and XMstopn sinks its copy, so vi_mirror is already biased at enable
* and the ring starts about 7 ns after enable at tt. With the follower switched, bias_n took 13 ns to rise.
XRctat ctat_source vss vss sky130_fd_pr__res_high_po w=1.41 l=39.93 $ about 30 uA at tt and 27 C

* v-to-i, lvt so that current already flows at 0.4 V
XMvi vi_mirror vctrl vi_source vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, so the tuning slope starts below 0.5 V
XRvi vi_source vi_foot vss sky130_fd_pr__res_high_po w=1.41 l=18 $ about 4.5 kohm; at l=13.14 the drawn ring's band 3 reached 2.4 GHz at ff, near the divider's ceiling
XMvien vi_foot enable vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 10 mV at full current

* v-to-i mirror, low vsg keeps XMvi saturated at 1.35 V
XMvid vi_mirror vi_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMvic bias_n vi_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* starving reference, half the stage widths per unit
* each device is four chains of four units in series, each unit the stage copies' w and l=0.5, so the
* gate area is sixteen times the copies' unit at the same W/L and the copy ratio holds; with one unit
* a device (2 um2 of gate) its flicker was 9.5 of the 11.5 ps jitter estimate at ss
* refn, the diode that the V-to-I and offset currents feed
XMrefn_a1 bias_n bias_n refn_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefn_a2 refn_a1 bias_n refn_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_a3 refn_a2 bias_n refn_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_a4 refn_a3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefn_b1 bias_n bias_n refn_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefn_b2 refn_b1 bias_n refn_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_b3 refn_b2 bias_n refn_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_b4 refn_b3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefn_c1 bias_n bias_n refn_c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefn_c2 refn_c1 bias_n refn_c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_c3 refn_c2 bias_n refn_c3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_c4 refn_c3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefn_d1 bias_n bias_n refn_d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefn_d2 refn_d1 bias_n refn_d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_d3 refn_d2 bias_n refn_d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefn_d4 refn_d3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
* refc, the copy that feeds the pfet diode
XMrefc_a1 bias_p bias_n refc_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefc_a2 refc_a1 bias_n refc_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_a3 refc_a2 bias_n refc_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_a4 refc_a3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefc_b1 bias_p bias_n refc_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefc_b2 refc_b1 bias_n refc_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_b3 refc_b2 bias_n refc_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_b4 refc_b3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefc_c1 bias_p bias_n refc_c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefc_c2 refc_c1 bias_n refc_c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_c3 refc_c2 bias_n refc_c3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_c4 refc_c3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
XMrefc_d1 bias_p bias_n refc_d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1 pd=8.58 ps=8.5
XMrefc_d2 refc_d1 bias_n refc_d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_d3 refc_d2 bias_n refc_d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1 pd=8.5 ps=8.5
XMrefc_d4 refc_d3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1 as=1.16 pd=8.5 ps=8.58
* refp, the pfet diode whose gate the stages' pull-ups copy
XMrefp_a1 bias_p bias_p refp_a1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.5 pd=20.58 ps=20.5
XMrefp_a2 refp_a1 bias_p refp_a2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_a3 refp_a2 bias_p refp_a3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_a4 refp_a3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.9 pd=20.5 ps=20.58
XMrefp_b1 bias_p bias_p refp_b1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.5 pd=20.58 ps=20.5
XMrefp_b2 refp_b1 bias_p refp_b2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_b3 refp_b2 bias_p refp_b3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_b4 refp_b3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.9 pd=20.5 ps=20.58
XMrefp_c1 bias_p bias_p refp_c1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.5 pd=20.58 ps=20.5
XMrefp_c2 refp_c1 bias_p refp_c2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_c3 refp_c2 bias_p refp_c3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_c4 refp_c3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.9 pd=20.5 ps=20.58
XMrefp_d1 bias_p bias_p refp_d1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.5 pd=20.58 ps=20.5
XMrefp_d2 refp_d1 bias_p refp_d2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_d3 refp_d2 bias_p refp_d3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.5 pd=20.5 ps=20.5
XMrefp_d4 refp_d3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.5 as=2.9 pd=20.5 ps=20.58

* start-up kick
* with the sixteen-unit reference bias_p hung at vdd for about 12 ns after enable and the ring started 20 to 25 ns
* after it at 0.4 V. For the three slow gate delays after enable, XMkn pulls bias_p down and XMkp lifts bias_n,
* and the ring starts 4 to 8 ns after enable at tt, ss and ff. The bias_n kick is the least pfet pair, since at
* w=1.2 it lifted bias_n past its level and the ring ran up to 48% fast for 15 ns at ss and 0.4 V. Its period
* still settles over about 12 ns at tt and 20 ns at ss after the first edge, which the benches leave out
XMkd1p kick_1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1.3 ns a stage at tt
XMkd1n kick_1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkd2p kick_late kick_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkd2n kick_late kick_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkd3p kick_late_b kick_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkd3n kick_late_b kick_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn1 bias_p enable kick_foot vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ w=1 took bias_p 0.3 V past its level
XMkn2 kick_foot kick_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMkp1 bias_n enable_b kick_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2 kick_top kick_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby clamps
XMstopp bias_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstopn bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ also sinks the ctat follower copy in standby

* stage 1
* inverters stay at minimum length, because at l=0.3 the unstarved ring only reaches 1.1 GHz. w=4 and 2
* against 3 and 1.5 before the drawing: at ss band 3 is held by the stage's own drive into its wiring, and
* the wider pair took the extracted top about 10% up
XMs1p top_1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMi1p stage_1 stage_3 top_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for about equal edges
XMi1n stage_1 stage_3 foot_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n foot_1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2
XMs2p top_2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMi2p stage_2 stage_1 top_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2n stage_2 stage_1 foot_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2n foot_2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 3
XMs3p top_3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMi3p stage_3 stage_2 top_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n stage_3 stage_2 foot_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3n foot_3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* standby park in a consistent state
* every stage node is held, because a floating node would draw crowbar current in the restore and dummy loads
XMpark1 stage_1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark2 stage_2 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark3 stage_3 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* no fixed load: the drawn stage's own wiring, about 7 fF, keeps band 3 current-limited, which a 1 um2 mim
* per stage did on the schematic, and with that mim as well the extracted top at ss lost another 6%

* band units, graded for 1.3x steps at 0.875 V on the schematic. 1.16 times the first cut's sides, so that
* band 0 on the drawn ring stays under 600 MHz up to 0.55 V at ff, 125 C and 1.71 V, where it ran 639 MHz at 0.45 V
XCu0_1 stage_1 unit0_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
XCu1_1 stage_1 unit1_1 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCu2_1 stage_1 unit2_1 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XCu0_2 stage_2 unit0_2 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
XCu1_2 stage_2 unit1_2 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCu2_2 stage_2 unit2_2 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
XCu0_3 stage_3 unit0_3 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
XCu1_3 stage_3 unit1_3 sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCu2_3 stage_3 unit2_3 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26

* band switches, on while the band bit is low
* w=4 halves the first cut's switch resistance, which hid part of each unit near the top of the range at ss,
* so the band steps there spread from 1.33 to 1.42. Each is folded about its drain, because an open unit's
* tie puts that drain junction straight onto the stage
XMu0_1 unit0_1 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu1_1 unit1_1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu2_1 unit2_1 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu0_2 unit0_2 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu1_2 unit1_2 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu2_2 unit2_2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu0_3 unit0_3 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu1_3 unit1_3 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMu2_3 unit2_3 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* open units tied to their stage
* a floating plate kept whatever charge standby or a band change left on it, so the ring ran up to 1%
* slow after every enable and crept back over microseconds, by a path that changed with temperature
XMt0_1 unit0_1 band0 stage_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, since its junctions load the stage
XMt1_1 unit1_1 band1 stage_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt2_1 unit2_1 band2 stage_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt0_2 unit0_2 band0 stage_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt1_2 unit1_2 band1 stage_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt2_2 unit2_2 band2 stage_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt0_3 unit0_3 band0 stage_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt1_3 unit1_3 band1 stage_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMt2_3 unit2_3 band2 stage_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* restore, nand with enable so ring_out rests low in standby
* its stage_3 nfet at w=1, because its gate loads stage_3 and, through the dummies, every stage. The pfet at
* w=1 took restore_b only to 1.24 V into its 13 fF of wiring at ff, band 3 and 1.2 V, where the ring runs about
* 2.05 GHz, and ring_out stopped; at w=2, the dummies alike, it swings fully and ring_out runs 2185 MHz at 1.35 V
XMr1p restore_b stage_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1e restore_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n restore_b stage_3 restore_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1m restore_mid enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver, sized for 35 fF, behind two tapering inverters
* the w=1 restore could not swing the driver's gates at ff, where band 3 runs at 2.3 GHz, and ring_out stopped
XMr3p restore restore_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the driver's gate load on restore_b
XMr3n restore restore_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4p ring_out_b restore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr4n ring_out_b restore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2p ring_out ring_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMr2n ring_out ring_out_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dummy loads matching the restore input, so that the three stages carry the same load
XMd1p dummy_1 stage_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n dummy_1 stage_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p dummy_2 stage_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2n dummy_2 stage_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chril_ring
