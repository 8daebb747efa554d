.subckt chril_pump vdd vss up up_b dn dn_b code2 code1 code0 enable ib_pump vctrl

* control inverters
XPen_inv enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen_inv enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPc0_inv code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc0_inv code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPc1_inv code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc1_inv code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPc2_inv code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc2_inv code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit reference, one source unit as diode
XPin ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3

* disable
* pulling ib_pump to vdd stops every source, and the nfet gates are grounded
XPen_off ib_pump enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNen_off1 nbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen_off2 ncas enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen_off3 nhalf enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-unit nfet mirror for cascode bias and follower tail
XPmir nhalf ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
XNmir nhalf nhalf vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cascode gates, diodes sized for about 0.25 v across the sources
XNpcas pcas nhalf vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPncas ncas ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
XNncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* down reference
* one cascoded up unit feeds the nfet diode so that the sinks copy the sources at their own drain voltages
XPref_src ref_source ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
XPref_cas nbias pcas ref_source vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
XNref_cas nbias ncas nref_source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2  $ a quarter of the sink cascode, as on the up side
XNref_src nref_source nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2

* code switches on the source gates
XNpg1_on pgate1 code0 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPpg1_off pgate1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNpg2_on pgate2 code1 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPpg2_off pgate2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNpg4_on pgate4 code2 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPpg4_off pgate4 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XNng1_on ngate1 code0 nbias vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNng1_off ngate1 code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNng2_on ngate2 code1 nbias vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNng2_off ngate2 code1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNng4_on ngate4 code2 nbias vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNng4_off ngate4 code2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up sources, 1 + 1 + 2 + 4 units, l=1 for output resistance
* one shared cascode keeps up_sum small so that it settles within a lock pulse
XPup_src0 up_source ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
XPup_src1 up_source pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
XPup_src2 up_source pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=27.8 as=27.8 pd=197 ps=197
XPup_src4 up_source pgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=55.7 as=55.7 pd=393 ps=393
XPup_cas up_sum pcas up_source vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=27.8 as=27.8 pd=197 ps=197

* down sinks, l=2 for output resistance
XNdn_src0 dn_source nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XNdn_src1 dn_source ngate1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XNdn_src2 dn_source ngate2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3
XNdn_src4 dn_source ngate4 vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=13.9 as=13.9 pd=101 ps=101
* at w=24 the cascode's gate-source voltage rose with the code and pulled the sinks 6% low at code 7 (ff, 0.4 v).
* a wider one holds the match but its drain junction on dn_sum moves the static phase offset by about 0.7 ps per um of width (tt, code 2)
XNdn_cas dn_sum ncas dn_source vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=13.9 as=13.9 pd=101 ps=101

* steering switches
XPup_out vctrl up_b up_sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPup_dummy dummy up up_sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNdn_out vctrl dn dn_sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdn_dummy dummy dn_b dn_sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy follower
* low-threshold pfet and nfet pairs drive the same output so that dummy tracks vctrl from 0.4 to 1.35 v
XPota_tail ota_ptail ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
XPota_in ota_pdiode vctrl ota_ptail ota_ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPota_fb dummy dummy ota_ptail ota_ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNota_diode ota_pdiode ota_pdiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNota_mirror dummy ota_pdiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNota_tail ota_ntail nhalf vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNota_in ota_ndiode vctrl ota_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNota_fb dummy dummy ota_ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPota_diode ota_ndiode ota_ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPota_mirror dummy ota_ndiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy reservoir, 0.5 pf absorbs switching kicks the follower cannot
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* estimated wire loads
Cwire_vctrl vctrl vss 15f
Cwire_dummy dummy vss 10f
Cwire_up_sum up_sum vss 5f
Cwire_dn_sum dn_sum vss 5f
Cwire_ib_pump ib_pump vss 15f
Cwire_nbias nbias vss 10f
Cwire_pcas pcas vss 10f
Cwire_ncas ncas vss 10f

.ends chril_pump
