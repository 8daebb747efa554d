* chril_ring, extracted by Magic
.subckt chril_ring vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n
X0 net_12_1_n12 bias_n vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X1 net_12_1_n12 bias_n net_13_2_n12 vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X2 bias_n bias_n net_13_2_n12 vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X3 bias_p bias_n net_40_1_n12 vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X4 vss bias_n net_40_1_n12 sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X5 net_7_3_n20 bias_p bias_p vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=0.5
X6 vdd bias_p net_7_3_n20 vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=0.5
X7 vdd bias_p top_1 vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=0.5
X8 top_1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=0.5
X9 foot_1 bias_n vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X10 stage_1 stage_3 top_1 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X11 foot_1 stage_3 stage_1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X12 top_2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X13 vss bias_n foot_2 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X14 stage_2 stage_1 top_2 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X15 stage_2 stage_1 foot_2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X16 vi_source vi_foot vss sky130_fd_pr__res_high_po_0p35 l=18
X17 vi_mirror vctrl vi_source vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10.4 as=2 ps=10.4 w=10 l=1
X18 ib_ring net_1_1_n26_93 vss sky130_fd_pr__res_high_po_0p35 l=70
X19 net_1_1_n26_93 ib_filtered vss sky130_fd_pr__res_high_po_0p35 l=70
X20 offset_top ib_filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4 pd=8.7 as=1.4 ps=8.7 w=4 l=1
X21 bias_n enable_b offset_top vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X22 vss bias_n vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.5
X23 stage_3 stage_2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X24 ctat_top ctat_top ctat_low vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10.4 as=2 ps=10.4 w=10 l=1
X25 stage_1 unit0_1 sky130_fd_pr__cap_mim_m3_1 l=2.78 w=2.78
Cw0 stage_1 vss 4.2e-15
Cw1 bias_n net_13_2_n12 1.1e-15
.ends chril_ring
