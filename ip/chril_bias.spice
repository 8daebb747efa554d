.subckt chril_bias vdd vss ib_pump ib_window ib_ring vref

* start-up
* the pull-up lifts start_sense while nbias is low, and XMS4 then drags pbias down. once the core runs,
* XMS3 holds start_sense low, so the leg keeps only the pull-up's 0.4 uA.
XMS1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two long pull-ups in series for sub-uA current
XMS2 start_sense vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 start_sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 pbias start_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier
* 5 uA units, long for mirror output impedance and compliance near 0.3 V
XMP1a nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1b nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2a pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2b pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1a nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1b nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2a pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2b pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2c pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2d pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2e pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2f pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2g pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2h pbias nbias core_source vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS core_source vss vss sky130_fd_pr__res_high_po w=1 l=19.75  $ sets 10 uA a branch

* ring and window outputs
XMORa ib_ring nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMORb ib_ring nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOWa ib_window nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOWb ib_window nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bandgap branches, 5 uA each
XMBa branch_a gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt leaves gap_gate near 1 v, 256 um2 for branch matching
XMBb branch_b gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMBv vref gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XQa vss vss branch_a sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one unit against 24, a large delta vbe keeps the amplifier's offset gain near 6
XRdelta branch_b delta vss sky130_fd_pr__res_high_po w=1.41 l=69.5  $ the 82 mV delta vbe across it sets 5 uA
XQb1 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb2 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb3 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb4 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb5 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb6 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb7 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb8 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb9 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb10 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb11 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb12 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb13 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb14 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb15 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb16 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb17 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb18 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb19 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb20 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb21 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb22 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb23 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb24 vss vss delta sky130_fd_pr__pnp_05v5_W3p40L3p40
XRgain1 vref gain1 vss sky130_fd_pr__res_high_po w=1.41 l=45.4  $ ten units set the flat point with the pump ladder's load
XRgain2 gain1 gain2 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain3 gain2 gain3 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain4 gain3 gain4 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain5 gain4 gain5 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain6 gain5 gain6 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain7 gain6 gain7 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain8 gain7 gain8 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain9 gain8 gain9 vss sky130_fd_pr__res_high_po w=1.41 l=45.4
XRgain10 gain9 emitter_v vss sky130_fd_pr__res_high_po w=1.41 l=21  $ trim unit, centres vref on 1.2 v between the corners
XQv vss vss emitter_v sky130_fd_pr__pnp_05v5_W3p40L3p40

* bandgap amplifier
* branch_b drives the diode side, so the branch with the resistor closes the negative loop
XMGtail gap_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.25 uA
XMGin_b gap_mirror branch_b gap_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt keeps the tail in saturation with a 0.7 v input, 320 um2 for offset
XMGin_a gap_gate branch_a gap_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMGload_b gap_mirror gap_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same current density as the branch sources
XMGload_a gap_gate gap_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGcomp vdd gap_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ dominant pole on gap_gate

* bandgap start-up
* the zero-current state is stable here as in the core, so gap_gate is pulled down until vref passes about 0.5 v
XMGs1 gap_start pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.3 uA
XMGs2 gap_start vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGs3 gap_gate gap_start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump ladder, pump_ref at 6/11 of vref
* its load is part of the bandgap trim, so a change here moves vref and its flat point
XRL1 vref ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=330  $ long narrow units, about 0.35 uA of load on vref
XRL2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL5 ladder4 pump_ref vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL6 pump_ref ladder6 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL7 ladder6 ladder7 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=0.35 l=330
XRL11 ladder10 vss vss sky130_fd_pr__res_high_po w=0.35 l=330

* pump amplifier
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.6 uA tail
XMI1 pump_gate pump_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt for headroom at the 0.65 V input
XMI2 amplifier_mirror replica_top tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML1 amplifier_mirror amplifier_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for gain
XML2 pump_gate amplifier_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC vdd pump_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.8 pF dominant pole

* pass device and filter replica
* the replica is nine units of the 9.1 kOhm loop filter resistor (w=1.41 l=38.3) and must keep that unit
XMPP replica_top pump_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low gm keeps the loop gain modest
XRR1 replica_top replica1 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR2 replica1 replica2 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR3 replica2 replica3 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR4 replica3 replica4 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR5 replica4 replica5 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR6 replica5 replica6 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR7 replica6 replica7 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR8 replica7 replica8 vss sky130_fd_pr__res_high_po w=1.41 l=38.3
XRR9 replica8 vss vss sky130_fd_pr__res_high_po w=1.41 l=38.3

* pump output
XMPC pump_copy pump_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as the pass device
XMNDa pump_copy pump_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long to cut the port-voltage error
XMNDb pump_copy pump_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOPa ib_pump pump_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOPb ib_pump pump_copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
Cwire_nbias nbias vss 15f
Cwire_pbias pbias vss 10f
Cwire_vref vref vss 5f
Cwire_start_sense start_sense vss 2f
Cwire_gap_gate gap_gate vss 5f
Cwire_branch_a branch_a vss 3f
Cwire_branch_b branch_b vss 3f
Cwire_gap_start gap_start vss 2f
Cwire_pump_ref pump_ref vss 3f
Cwire_pump_gate pump_gate vss 3f
Cwire_replica_top replica_top vss 5f
Cwire_pump_copy pump_copy vss 3f
Cwire_ib_ring ib_ring vss 10f
Cwire_ib_window ib_window vss 10f
Cwire_ib_pump ib_pump vss 10f

.ends chril_bias
