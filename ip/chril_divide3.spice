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

* charge mirror and switch
XMcm charge_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 x ring starving pfet at its length, 4 um2 for sigma near 1.2%
XMcs cd discharge charge_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 50 mV drop

* discharge mirrors and switch
XMds cd discharge discharge_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 50 mV drop
XMdm1 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ each 0.4 x ring starving nfet at its length
XMdm2 discharge_foot bias_n vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

* hold clamp
* cd is held near vdd, so the divider restarts with a discharge ramp and out3 sits low during hold
XMclamp cd hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps cd above the upper threshold against both discharge mirrors

* schmitt trigger
XMt1 trigger_p cd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide stacks for a fast decision on a slow ramp
XMt2 trigger cd trigger_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt3 trigger cd trigger_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt4 trigger_n cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt5 trigger_p trigger vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback sets about 0.5 V of hysteresis
XMt6 trigger_n trigger vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop and output inverters
XMlp discharge trigger vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both switches and the select gates
XMln discharge trigger vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp charge discharge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn charge discharge vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMop out3 discharge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized for 20 fF of counter clock and wire
XMon out3 discharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection buffers
XMi1p inject_b inject vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one small gate of load on ring_out
XMi1n inject_b inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p inject_buffered inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n inject_buffered inject_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick polarity select
* kick follows inject while charging and its complement while discharging, so a rising inject edge
* steps cd toward whichever threshold is next. With a plain injection current the 2:1 ramps give no lock range.
XMsan select charge inject_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsap select discharge inject_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbn select discharge inject_buffered vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbp select charge inject_buffered vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkp kick select vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sharp edges into up to 70 fF of coupling
XMkn kick select vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* timing capacitor
* every part is split 86:14 between ground and kick, so the kick step stays a fixed fraction of the
* ramp in every band. The fixed part is reduced by about 40 fF of device and wire load on cd.
XCfix cd vss sky130_fd_pr__cap_mim_m3_1 w=11.61 l=11.61
XCkfix cd kick sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
XCu0 cd unit0 sky130_fd_pr__cap_mim_m3_1 w=8.86 l=8.86
XCk0 cd couple0 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XCu1 cd unit1 sky130_fd_pr__cap_mim_m3_1 w=7.77 l=7.77
XCk1 cd couple1 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XCu2 cd unit2 sky130_fd_pr__cap_mim_m3_1 w=6.81 l=6.81
XCk2 cd couple2 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* band switches
XMu0 unit0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 250 ohm, under 30 ps with its unit
XMu1 unit1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu2 unit2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk0n couple0 band0_b kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gates pass the full kick swing
XMk0p couple0 band0 kick vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1n couple1 band1_b kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1p couple1 band1 kick vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2n couple2 band2_b kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2p couple2 band2 kick vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire
Cwire_cd cd vss 5f
Cwire_trigger trigger vss 2f
Cwire_charge charge vss 2f
Cwire_discharge discharge vss 3f
Cwire_select select vss 2f
Cwire_kick kick vss 4f
.ends chril_divide3
