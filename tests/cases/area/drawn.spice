.subckt drawn vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.1 ad=0.5 as=0.5 pd=3 ps=3
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.1
+ l=0.1 ad=1 as=1 pd=5 ps=5
XC y vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ comment with w=100
.ends drawn
