* chril_ring in small, numbered as an extraction numbers it, with split and reversed devices
.subckt chril_ring vdd vss vctrl band2 band1 band0 enable ib_ring ring_out bias_p bias_n
X0 foot_1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 vss bias_n foot_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 foot_2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X3 vss bias_n foot_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X4 top_1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
X5 vdd bias_p top_2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
X6 top_3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
X7 bias_n bias_n refn_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 refn_b1 bias_n bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X9 refn_a1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X10 refn_b1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X11 bias_p bias_p refp_a1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X12 refp_a1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X13 bias_p bias_n refc_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X14 bias_n bias_n bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X15 stage_1 stage_3 foot_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X16 stage_1 stage_3 top_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X17 stage_2 stage_1 foot_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X18 stage_2 stage_1 top_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X19 stage_3 stage_2 foot_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X20 stage_3 stage_2 top_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
C0 stage_1 vss 4.2f
C1 bias_n vss 11.3f
.ends chril_ring
