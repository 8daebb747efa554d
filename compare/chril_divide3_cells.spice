* divide-by-3 from kit standard cells, for comparison with chril_divide3
* d1 = nor(q1, q2) and d2 = q1 step 00, 10, 01, and the unused state 11 falls into that cycle
.subckt chril_divide3_cells vdd vss clock out3
Xflop1 clock d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xnor q1 out3 vss vss vdd vdd d1 sky130_fd_sc_hd__nor2_1
Xflop2 clock q1 vss vss vdd vdd out3 sky130_fd_sc_hd__dfxtp_1
.ends
