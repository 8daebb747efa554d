.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3
* Injection-locked relaxation divide-by-3. One mirror charges cd while state is high and two discharge it
* while state is low, so the charge takes two thirds of a period. The threshold inverter flips state as cd
* crosses, and the step and kick plates, driven from state and from the threshold inverter, move cd away from the threshold at each flip.
* The mirrors copy the ring's starving current and the plates the ring's band bank, so the divider runs
* free a little under a third of the ring. Each rising inject edge pulses the kick plates toward the
* threshold that cd is heading for, with the polarity latched from the threshold inverter's decision before the edge, so a flip due
* within the kick happens at that edge. The pulse lasts a few gate delays from the rising edge, never
* until the input's falling edge.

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
XMi1p inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/1.5, one small gate on ring_out
XMi1n inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p clock inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/5 drives the hold retimer and the edge detector
XMi2n clock inject_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* charge mirror and switch
* the switches sit on the drain side. Switching at the sources kicked bias_p and bias_n through the
* mirror gates and moved the ring's period by 80 ps peak to peak at the out3 rate.
XMcm charge_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 x ring starving pfet at its length, 12 um2 because the copy sits near weak inversion at 0.4 V
XMcs cd state_b charge_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side switch, 4 um keeps its drop small at the mirror's current and its gate charge small on cd

* discharge mirrors and switch
XMds1 cd discharge_gate discharge_foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain-side switch in two 2 um halves, as the charge switch
XMds2 cd discharge_gate discharge_foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdm1 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ each 1.2 x ring starving nfet at its length, so cd falls at twice the rate it rises
XMdm2 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78

* ring-off detector and reset
* bias_n sits at ground while the ring is disabled. ring_off then pulls cd low, so the divider leaves
* standby from a known state.
XMro1 ring_off bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMro2 ring_off vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA while the ring runs
XMreset cd ring_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only acts with the mirrors off

* schmitt trigger on cd
* the threshold inverter, high while cd is below it, with a keeper that finishes a flip once begun. The step
* and kick plates give the hysteresis, because a feedback pair's own hysteresis moves with the corner. The
* pfet is low Vt, so that at ss, 1.71 V and -40 C it conducts well where cd crosses downward; with a
* standard pfet the keeper held that crossing 0.23 V below its place at 125 C.
XMt1 trigger cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2:1 for a threshold near half the supply, wide for a fast decision on a slow ramp; l=0.35 is the kit's least for a low-Vt pfet
XMt2 trigger cd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard Vt: a low-Vt nfet ran bands 0 to 2 at 0.4 V at ss, -40 C, 1.71 V about 4% faster against the ring, past their lower lock edges, and moved band 0 at ff by 1.2% or less
XMt3 trigger_fb trigger vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper inverter, 2/1 since it also feeds the kick polarity latch; at 4/2 band 3 at 0.875 V at ff, 125 C, 1.71 V held three on the ring's own output, but the transistor loop at tt did not come to rest
XMt4 trigger_fb trigger vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 trigger trigger_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 regenerates a kicked flip before the pulse ends, and the threshold inverter still overrides it
XMt6 trigger trigger_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* state, low while the retimed hold is high
XMn1 state_b trigger vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 state_b hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn3 state_b trigger next_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn4 next_stack hold_sync_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* state buffers for the step driver and the output gate
XMsp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsn state state_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp state_buffered state_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/4, since the step lands after the ramps stop and its delay adds to each half period
XMrn state_buffered state_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* discharge gate, stopped as cd crosses, so that a held divider waits at the threshold
XMd1 discharge_stack state vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd2 discharge_gate trigger discharge_stack vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd3 discharge_gate state vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 discharge_gate trigger vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold retimed on a rising inject edge, static master-slave, so that the first charge starts on an input edge
XMh1n master inject_b hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1p master clock hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh3p master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh3n master_keep master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh4n master clock master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh4p master inject_b master_keep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh5n slave clock master_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh5p slave inject_b master_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh6p hold_sync slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh6n hold_sync slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh7p slave_keep hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh7n slave_keep hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh8n slave inject_b slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh8p slave clock slave_keep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh9p hold_sync_b hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh9n hold_sync_b hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rising-edge pulse
* three gate delays long, inside the ring's 42% high time at the top of the range (230 ps against 261 ps at
* tt, 185 against 192 ps at ff, on the extraction), and short beside the ramps at the bottom, where a long
* kick acts as a lowered threshold and flips on the first edge of a charge. The band's loads on end_1
* stretch it by about 25 ps in band 0, where the slow ramps need longer to finish a kicked flip.
XMe1p end_1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMe1n end_1 clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs0 end_1 band0_b end_load0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1 end_1 band1_b end_load1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 end_1 band2_b end_load2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl0 vss end_load0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1 vss end_load1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMl2 vss end_load2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMe2p end_2 end_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMe2n end_2 end_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMe3p late_b end_2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMe3n late_b end_2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpa1 pulse_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa2 pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa3 pulse_b clock pulse_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpa4 pulse_stack late_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpbp pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpbn pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick polarity, the threshold inverter's decision held through the pulse
* kick rests at trigger_fb, which carries state_b's value from the keeper inverter, and the pulse inverts
* it. At the pulse's end the latch takes the decision, so a flip leaves kick where the pulse put it and no
* flip returns it. Taken from state_b, which the switches and state buffers load, the latch let band 3 at
* 1.1 V at ff, -40 C divide by 2 on the ring's own output.
XMlt1n latch pulse_b trigger_fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlt1p latch pulse trigger_fb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlt2p latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlt2n latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlt3p latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlt3n latch latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlt4p latch_copy latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlt4n latch_copy latch_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmx1n kick_select pulse_b latch_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmx1p kick_select pulse latch_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmx2n kick_select pulse latch_copy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmx2p kick_select pulse_b latch_copy vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkb2p kick kick_select vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one stage from the mux, for the least delay from the edge to the kick
XMkb2n kick kick_select vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hysteresis step, high while discharging
XMstep_p step state_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/8 switches the step plates, up to about 0.25 pF, within a small part of the fastest input period
XMstep_n step state_buffered vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output gate and driver, out3 low while hold or its retimed copy is high
XMo1 out3_b state_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 out3_b hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 out3_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4 out3_b state_buffered out3_stack_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo5 out3_stack_1 hold_sync_b out3_stack_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo6 out3_stack_2 hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMo7 out3 out3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo8 out3 out3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timing capacitor
* a replica of the ring's band bank. Each band unit has a ground part, a step part and a kick part. The
* period follows the step and kick area, and the ground parts hold cd's swing near 0.7 V in every band.
* The kick is 0.47 of the fixed part's moving plates and 0.62 of each unit's, so its share of the plates
* that move cd grows from 0.47 in band 3 to 0.52, 0.56 and 0.57 in bands 2, 1 and 0: at the top of band 3
* the pulse is about 40% of the input period at ff, where 0.55 divided by 2 five percent below the ring,
* and bands 0 and 1 at ff, 125 C run free down to 0.79 of a third of the ring, which 0.5 did not pull.
* Unit 1 and its plates are 4% larger than the fit to the ring gave, for band 1 at 0.4 V at ss, -40 C with
* its input 5% below the ring, and unit 0's plates 5% smaller, which ran band 0 at ff, -40 C 0.5 to 1%
* faster, because its free-running rate there sits near the 20% row.
XCfix cd vss sky130_fd_pr__cap_mim_m3_1 w=8.24 l=8.24
XCu0 cd unit0 sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
XCu1 cd unit1 sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36
XCu2 cd unit2 sky130_fd_pr__cap_mim_m3_1 w=7.04 l=7.04
XCstep_fix cd step sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XCstep0 cd step0 sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XCstep1 cd step1 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XCstep2 cd step2 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
XCkick_fix cd kick sky130_fd_pr__cap_mim_m3_1 w=5.26 l=5.26
XCkick0 cd kick0 sky130_fd_pr__cap_mim_m3_1 w=6.00 l=6.00
XCkick1 cd kick1 sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38
XCkick2 cd kick2 sky130_fd_pr__cap_mim_m3_1 w=4.53 l=4.53

* band switches, on while the band bit is low
XMu0 unit0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-resistance switch for the largest unit
XMu1 unit1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu2 unit2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unused units shorted to cd
XMp0n unit0 band0 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp0p unit0 band0_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1n unit1 band1 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1p unit1 band1_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2n unit2 band2 cd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2p unit2 band2_b cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step coupling switches
XMstep0n step0 band0_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep0p step0 band0 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep1n step1 band1_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep1p step1 band1 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep2n step2 band2_b step vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstep2p step2 band2 step vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick coupling switches
XMkick0n kick0 band0_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick0p kick0 band0 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick1n kick1 band1_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick1p kick1 band1 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick2n kick2 band2_b kick vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick2p kick2 band2 kick vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends chril_divide3
