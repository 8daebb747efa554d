.subckt other vdd vss a
* XMx a a vss vss sky130_fd_pr__nfet_01v8 w=100 l=100
XR a vss vss sky130_fd_pr__res_high_po w=1 l=15
XQ vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends other
