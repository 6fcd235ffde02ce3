set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(LOGIC_DIR)

yosys read_liberty -lib $lib
yosys read_slang rtl/snostep_ctrl.sv
yosys hierarchy -check -top snostep_ctrl
yosys synth -flatten -top snostep_ctrl

# map to the cells that the stock flow may use
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# outputs of equal function each get their own driver, so that no two ports are one net
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

yosys tee -o $out/stat.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/ctrl.v
yosys write_json $out/ctrl.json
