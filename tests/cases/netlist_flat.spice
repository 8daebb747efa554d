* a flat cell as an extraction writes it, with a comment, continuations and spaced parameters
.subckt flat_cell vdd vss in out
+ bias
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.15
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 w = 4 l = 0.15 $ listed source first
X2 out bias mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 mid mid mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 out vss 1.5f
R0 in mid 10
.ends flat_cell

.subckt other_cell a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other_cell
