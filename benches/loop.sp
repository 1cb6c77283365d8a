* discas reset loop gain, broken at fd
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
ibias vdd ibias 1u
vhigh hi 0 {vdd}
xdrst hi 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdrstb hi 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xdlow 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* forward path: the selected pixel's transconductor, its own reset held open
xamp colp fdin vcas lo hi vdd 0 gmcell
* return path: a second pixel gives the reset switch and the fd load, its cascode off
xret colp fdret vdd rst rst_b vdd 0 gmcell
ccoup colp fdret 0.01f
xrows colp col fd_off vdd 0 colwire
xcore col ibias vrst lo lo lo lo lo vr_out vs_out vdd 0 colcore
rlr vr_out 0 1meg
rls vs_out 0 1meg

* dc closed through the inductor, ac driven through the capacitor
lbreak fdret fdin 1g
cinj fdin src 1
vsrc src 0 dc 0 ac 1

.ac dec 40 1k 10g
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(fdret) v(fdin)
.endc
.end
