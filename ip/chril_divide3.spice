.subckt chril_divide3 vdd vss inject bias_p bias_n band2 band1 band0 hold out3
* Relaxation divide-by-3, retimed on the input's rising edges. While state is high one mirror charges cd,
* and while it is low two mirrors discharge it; each ramp stops once cd has crossed the threshold inverter.
* The flop takes the threshold's side of cd at every rising inject edge. The step, lowered as state rises,
* puts cd far enough below the threshold that the charge crosses up only in the second of the two input
* periods that state is high, and, raised as state falls, far enough above it that the discharge, twice
* as fast, crosses down within the one period that state is low. The ramps follow the
* ring's starving current and the capacitor the ring's band bank, so the crossing times follow the ring
* over band, vctrl and corner, and out3's edges come from the input's rising edges alone, so that the
* divider does not depend on the input's duty cycle.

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
XMi1p inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ first inverter, 3/1.5 so that ring_out carries one small gate
XMi1n inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p clock inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/3 drives the flop's three clocked gates and the hold retimer as the clock
XMi2n clock inject_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* charge mirror and switch
* the switches sit on the drain side. Switching at the sources kicked bias_p and bias_n through the
* mirror gates and moved the ring's period by 80 ps peak to peak at the out3 rate.
XMcm charge_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 x ring starving pfet at its length, 12 um2 because the copy sits near weak inversion at 0.4 V
XMcs cd charge_gate charge_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side switch, 4 um keeps its drop small at the mirror's current and its gate charge small on cd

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

* Schmitt trigger on cd: the threshold inverter, high while cd is below it, with a weak keeper so that a
* stopped ramp leaves it at a rail; its hysteresis is the step, which moves cd away from the threshold at
* each flip of state
XMt1 trigger cd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2:1 for a threshold near half the supply, wide for a fast decision on a slow ramp
XMt2 trigger cd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt3 trigger_fb trigger vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper inverter, minimum
XMt4 trigger_fb trigger vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt5 trigger trigger_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so that the threshold inverter overrides the keeper
XMt6 trigger trigger_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* next state, low while the retimed hold is high
XMn1 next_b trigger vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-ups of the nand that feeds the flop
XMn2 next_b hold_sync_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3 next_b trigger next_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pull-downs 1.5 times the pull-ups, for an even nand
XMn4 next_stack hold_sync_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* state register, true single-phase, on rising clock edges
XMf1 latch_top next_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first stage pull-up stack, 3 times its 2 um pull-down to even the stack
XMf2 latch clock latch_top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMf3 latch next_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf4 precharge clock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge and evaluate, 4 um each
XMf5 precharge latch evaluate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf6 evaluate clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf7 state precharge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output stage, 6/4 with a stacked pull-down, drives the state buffers and the ramp gates
XMf8 state precharge output_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf9 output_stack clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* state buffers for the step driver and the output gate
XMsp state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives only the next buffer
XMsn state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrp state_buffered state_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 drives the step driver and the output gate
XMrn state_buffered state_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp switches, each ramp stopped once cd has crossed
XMc1 charge_gate state vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand of state and trigger on the charge switch's gate, 3 um each
XMc2 charge_gate trigger vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc3 charge_gate state charge_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc4 charge_stack trigger vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd1 discharge_stack state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of state and trigger on the discharge switches' gates, pull-up stack twice its pull-downs
XMd2 discharge_gate trigger discharge_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3 discharge_gate state vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 discharge_gate trigger vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* hysteresis step, high while discharging
XMstep_p step state_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/4 switches the step plates, up to about 0.2 pF, within a small part of the fastest input period
XMstep_n step state_buffered vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* a replica of the ring's band bank: three units switched by the same band bits, each with a step share
* of 0.53 of its area, and a fixed step part that with the wiring and device load on cd sets band 3's
* swing. The unit sides are fitted on the extraction to the ring's band steps, so that every band's lock
* range straddles the ring.
XCu0 cd unit0 sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49
XCu1 cd unit1 sky130_fd_pr__cap_mim_m3_1 w=6.90 l=6.90
XCu2 cd unit2 sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
XCstep_fix cd step sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 3.7 ran band 3 at 0.4 V faster than the ring, with no lower lock range at tt
XCstep0 cd step0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
XCstep1 cd step1 sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XCstep2 cd step2 sky130_fd_pr__cap_mim_m3_1 w=4.30 l=4.30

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

.ends chril_divide3
