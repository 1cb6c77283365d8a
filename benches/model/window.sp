* discas model: reset and two integration windows, with and without a known current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
vhigh hi 0 {vdd}
xdlo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* Reset for 1.4 us, long enough to settle from the operating point, a gap
* of two clocks, then Clamp r for six and Integrate r for 8 clocks; the
* second window is 16 clocks on Cr again
vrst_a rst_a 0 pwl(0 0 50n 0 51n {vdd} 1450n {vdd} 1451n 0)
vcap_a cap_a 0 pwl(0 0 1500n 0 1501n {vdd} 1650n {vdd} 1651n 0
+ 2300n 0 2301n {vdd} 2450n {vdd} 2451n 0)
vshr_a shr_a 0 pwl(0 0 1500n 0 1501n {vdd} 1850n {vdd} 1851n 0
+ 2300n 0 2301n {vdd} 2850n {vdd} 2851n 0)

* two columns with their own drivers, the lit one stepped by a known
* current from the start of the first clamp
.subckt windowcolumn col fd ibias rst_a cap_a shr_a vcas vrst fd_off off vdd
xdrst rst_a 0 0 vdd vdd rst_d sky130_fd_sc_hd__buf_1
xdrstb rst_a 0 0 vdd vdd rstb_d sky130_fd_sc_hd__inv_1
xlrst rst_d rst 0 rowline pos=1
xlrstb rstb_d rst_b 0 rowline pos=1
xdcap cap_a 0 0 vdd vdd caprst sky130_fd_sc_hd__buf_2
xdshr shr_a 0 0 vdd vdd shr sky130_fd_sc_hd__buf_2
xcol col fd fd_off vcas rst rst_b shr off caprst off off ibias vrst vr_out vs_out vdd 0 column
xadcr vr_out 0 adcload
xadcs vs_out 0 adcload
.ends windowcolumn

ibdark vdd ibdark 1u
xdark cold fdd ibdark rst_a cap_a shr_a vcas vrst fd_off off vdd windowcolumn
iblit vdd iblit 1u
xlit coll fdl iblit rst_a cap_a shr_a vcas vrst fd_off off vdd windowcolumn
istep 0 coll pwl(0 0 1500n 0 1501n 0.4u)

.tran 0.5n 3300n
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_window.txt v(xdark.xcol.xcore.cr) v(xlit.xcol.xcore.cr) v(fdd) v(fdl)
.endc
.end
