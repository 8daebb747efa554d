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

* reference
XMPV vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRV vref emitter vss sky130_fd_pr__res_high_po w=1 l=337  $ trimmed for equal drift at ss and ff
XQV vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* ring and window outputs
XMORa ib_ring nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMORb ib_ring nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOW ib_window nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pump ladder, pump_ref at 4/11 of vdd
* long narrow units for about 3 uA
XRL1 vdd ladder1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL6 ladder5 ladder6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL7 ladder6 pump_ref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL8 pump_ref ladder8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRL11 ladder10 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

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
Cwire_pump_ref pump_ref vss 3f
Cwire_pump_gate pump_gate vss 3f
Cwire_replica_top replica_top vss 5f
Cwire_pump_copy pump_copy vss 3f
Cwire_ib_ring ib_ring vss 10f
Cwire_ib_window ib_window vss 10f
Cwire_ib_pump ib_pump vss 10f

.ends chril_bias
