.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3

* band and hold inverters, minimum size
XMb0p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* injection buffers
XMi1p inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one small gate of load on ring_out
XMi1n inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p inject_buffered inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n inject_buffered inject_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge mirror and switch
* the switches sit on the drain side. Switching at the sources kicked bias_p and bias_n through the
* mirror gates and moved the ring's period by 80 ps peak to peak at the out3 rate.
XMcm charge_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 x ring starving pfet at its length, 12 um2 because the copy sits near weak inversion at 0.4 V
XMcs cd charge_gate charge_top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 mV drop

* discharge mirrors and switch
XMds1 cd switch_drive discharge_foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 60 mV drop, two devices because w=6 at l=0.15 falls in a bad ff bin
XMds2 cd switch_drive discharge_foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdm1 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ each 1.2 x ring starving nfet at its length
XMdm2 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78

* ring-off detector and reset
* bias_n sits at ground while the ring is disabled. ring_off then clears the park latch and pulls cd low,
* so the divider leaves standby from a known state.
XMro1 ring_off bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMro2 ring_off vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA while the ring runs
XMreset cd ring_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only acts with the mirrors off

* threshold, trigger high while charging
* the feedback pair of a schmitt trigger is left out and the hysteresis comes from the step capacitors. Its own
* hysteresis fell from 0.26 V at tt to 0.21 V at ss and made the divider run 20% fast against the ring there.
XMt1 trigger_p cd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide stacks for a fast decision on a slow ramp
XMt2 trigger cd trigger_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt3 trigger cd trigger_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt4 trigger_n cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* state inverters
XMsp state_b trigger vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the first cut (4/2), for the drawn wiring on state_b and the wider state inverter
XMsn state_b trigger vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the first cut (2/1), for about 25 fF of drawn wiring on state ahead of the step driver
XMrn state state_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* switch delay
* four gate delays before the switches let cd overshoot both thresholds. The overshoot stands in for the ring's
* own gate delay, so the divider follows the ring's flattening tuning at 1.35 V. With two stages it ran 25% fast
* against the ring at band 3 and 1.35 V.
XMdl1p delay_1 state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length and twice the first cut's width (1/0.5 at l=0.3), which ran 2.5 times slower once drawn
XMdl1n delay_1 state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl2p delay_2 delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdl2n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwp switch_drive_b delay_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first cut (2/1), for about 10 fF of drawn wiring on switch_drive_b
XMwn switch_drive_b delay_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvp switch_drive switch_drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the discharge switch gates and about 10 fF of drawn wiring, twice the first cut
XMvn switch_drive switch_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge gate, off while parked
XMna1 charge_gate switch_drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same strength as the discharge side inverter
XMna2 charge_gate park_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna3 charge_gate switch_drive_b charge_gate_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna4 charge_gate_stack park_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold and start
* while hold is high the divider runs on until a discharge ends, then the charge switch stays off and cd waits
* at the bottom of its swing with out3 low. hold is retimed on a rising inject edge and delayed by about 0.15 ns,
* so the first charge and the first out3 edge fall where a locked cycle puts them. A start from cd clamped at
* vdd came out up to half a ring period off and took two cycles to settle.
XMh1n master inject_b hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static master-slave flip-flop, holds through standby with inject stopped
XMh1p master inject_buffered hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh3p master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh3n master_keep master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh4n master inject_buffered master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh4p master inject_b master_keep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh5n slave inject_buffered master_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh5p slave inject_b master_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh6p hold_sync slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh6n hold_sync slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh7p slave_keep hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh7n slave_keep hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh8n slave inject_b slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh8p slave inject_buffered slave_keep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh9p release_1 hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x length for the release delay
XMh9n release_1 hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh10p release_2 release_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh10n release_2 release_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh11p hold_sync_b release_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh11n hold_sync_b release_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* park latch, set by a discharge during hold, cleared by release or ring_off
XMpk1 set_park_stack hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size, static logic
XMpk2 set_park state set_park_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpk3 set_park hold_sync_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk4 set_park state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk5 park_b_stack set_park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpk6 park_b park park_b_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpk7 park_b set_park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk8 park_b park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk9 park_stack_1 hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpk10 park_stack_2 ring_off park_stack_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpk11 park park_b park_stack_2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpk12 park hold_sync_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk13 park ring_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpk14 park park_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick polarity select
* kick follows inject while charging and its complement while discharging, so a rising ring edge steps cd
* toward whichever threshold is next. A plain injection current gave no useful lock range with the 2:1 ramps.
XMsan select state inject_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsap select state_b inject_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbn select state_b inject_buffered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbp select state inject_buffered vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkp kick select vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp edges into up to 200 fF of coupling
XMkn kick select vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis step, high while discharging
* each flip of state moves cd 12% of vdd away from the threshold it has just crossed, so the swing follows vdd
* and not the device thresholds
XMstep_p step state vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same drive as the kick
XMstep_n step state vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output gate and driver, out3 low while hold or its retimed copy is high
XMo1 out3_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 out3_b hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 out3_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4 out3_b state out3_stack_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo5 out3_stack_1 hold_sync_b out3_stack_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo6 out3_stack_2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo7 out3 out3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for 20 fF of counter clock and wire
XMo8 out3 out3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timing capacitor
* with the divider released once the drawn ring has settled, the units 1.11 times their sides before the
* ring was drawn left band 0 at 0.4 V 6.25% from its low edge at tt, ss and ff, and band 3 at 1.35 V 4.69%
* from its high edge at tt. Unit 0 and its shares then grew 1.078 times in side and unit 1 1.029 times,
* because band 0 and then band 1 ran nearest their low edges at ss, and the fixed part went from 7.5 to
* 6.9 um square
* fixed part plus graded units, fitted to the ring's band steps at 0.4 and 1.35 V. Every unit is split
* 75:13:12 between ground, kick and step. The fixed part's shares also cover the device load and the drawn
* wiring on cd, so its ground share is trimmed for the layout. Every unit has 0.78 of the area first fitted
* to band 0 at 0.4 V and band 3 at 1.35 V, because the ring's band steps shrink faster with vctrl than
* the divider's, most at ff, and bands 0 to 2 fell behind the ring there at the higher vctrl points.
XCfix cd vss sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90 $ first cut 10.36 ran the drawn divider 10 to 20% slow at band 3, and 7.50 held band 3's high edge at 1.35 V only 4.69% above the drawn ring at tt
XCkfix cd kick sky130_fd_pr__cap_mim_m3_1 w=6.30 l=6.30 $ first cut 5.32, which left the drawn band-3 lock range 10 to 20% wide at tt against 22% in the schematic. 6.9 and 7.3 raised band 3's high edge at 1.35 V, but band 0 at 0.4 V then failed to lock 5% under the ring at ff
XCu0 cd unit0 sky130_fd_pr__cap_mim_m3_1 w=14.34 l=14.34 $ first cut 13.53, which left band 0 only 1.25% above the ring at ff and 1.35 V
XCk0 cd couple0 sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96 $ first cut 5.63, scaled with its unit
XCu1 cd unit1 sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65 $ first cut 11.52, as unit 0
XCk1 cd couple1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ first cut 4.80, scaled with its unit
XCu2 cd unit2 sky130_fd_pr__cap_mim_m3_1 w=9.91 l=9.91 $ first cut 10.09, as unit 0
XCk2 cd couple2 sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 $ first cut 4.20, scaled with its unit
XCstep_fix cd step sky130_fd_pr__cap_mim_m3_1 w=5.11 l=5.11
XCstep0 cd step0 sky130_fd_pr__cap_mim_m3_1 w=5.73 l=5.73 $ first cut 5.41, scaled with its unit
XCstep1 cd step1 sky130_fd_pr__cap_mim_m3_1 w=4.66 l=4.66 $ first cut 4.61, scaled with its unit
XCstep2 cd step2 sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97 $ first cut 4.04, scaled with its unit

* band switches, on while the band bit is low
XMu0 unit0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ each unit's rc near 0.2 ns, inside the shortest ramp
XMu1 unit1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu2 unit2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unused units shorted to cd
* a floating bottom plate was pulled below ground when cd fell after a start, and the switch then added the
* unit to cd for the first cycles. That slowed the start and delayed capture, worst in band 3.
XMp0n unit0 band0 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries only junction charge
XMp0p unit0 band0_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1n unit1 band1 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1p unit1 band1_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2n unit2 band2 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2p unit2 band2_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick coupling switches
XMk0n couple0 band0_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gates pass the full kick swing
XMk0p couple0 band0 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1n couple1 band1_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1p couple1 band1 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2n couple2 band2_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2p couple2 band2 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* step coupling switches
XMstep0n step0 band0_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the kick switches
XMstep0p step0 band0 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep1n step1 band1_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep1p step1 band1 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep2n step2 band2_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep2p step2 band2 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends chril_divide3
