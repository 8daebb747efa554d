yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

read_liberty -lib $liberty
read_slang rtl/chril_control.sv --top chril_control
synth -top chril_control -flatten

# power-gating and isolation cells are not for plain logic
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

tee -o build/rtl/chril_control.stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/rtl/chril_control.v
