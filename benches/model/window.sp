* discas model: reset, Zero and two integration windows, with and without a known current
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
vpkt pkt 0 0
xdlo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* Cr and Cs are first clamped to vrst, as a row leaves them. From the operating
* point Cr would throw col far above the sink's range at Clamp r, and at ff_hot
* the leakage of the open sample switch into Cs left at the operating point
* moved fd's reset level by 0.13 mV. Then Reset
* for 1.4 us, long enough to settle, the row's own Gap of two clocks, Zero of
* ten, Gap of one, Clamp r of four and a first window of 8 clocks on Cr. The
* second window is 16 clocks on Cr again. The clamp then holds col at vrst for
* 2 us, over which fd and the held gates droop on their own.
vrst_a rst_a 0 pwl(0 0 50n 0 51n {vdd} 1450n {vdd} 1451n 0)
vhold_a hold_a 0 pwl(0 0 1450n 0 1451n {vdd})
vaz_a az_a 0 pwl(0 0 1500n 0 1501n {vdd} 1750n {vdd} 1751n 0)
vcap_a cap_a 0 pwl(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0 1775n 0 1776n {vdd} 1875n {vdd} 1876n 0
+ 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0 3300n 0 3301n {vdd})
vshr_a shr_a 0 pwl(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0 1775n 0 1776n {vdd} 2075n {vdd} 2076n 0
+ 2300n 0 2301n {vdd} 2800n {vdd} 2801n 0)
vshs_a shs_a 0 pwl(0 0 5n 0 6n {vdd} 40n {vdd} 41n 0)

* two columns with their own drivers and the bench photodiode on fd, whose
* transfer gate leaks from fd; the lit one is stepped by a known current from
* the start of the first clamp, after the Zero
.subckt windowcolumn col fd ibias rst_a hold_a az_a cap_a shr_a shs_a vcas vrst fd_off pkt off vdd
xdrst rst_a 0 0 vdd vdd rst_d sky130_fd_sc_hd__buf_1
xdrstb rst_a 0 0 vdd vdd rstb_d sky130_fd_sc_hd__inv_1
xlrst rst_d rst 0 rowline pos=1
xlrstb rstb_d rst_b 0 rowline pos=1
xdhold hold_a 0 0 vdd vdd azhold sky130_fd_sc_hd__buf_2
xdaz az_a 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xdcap cap_a 0 0 vdd vdd caprst sky130_fd_sc_hd__buf_2
xdshr shr_a 0 0 vdd vdd shr sky130_fd_sc_hd__buf_2
xdshs shs_a 0 0 vdd vdd shs sky130_fd_sc_hd__buf_2
xpd fd off pkt 0 ppd
xcol col fd fd_off vcas rst rst_b shr shs caprst az azhold ibias vrst vr_out vs_out vdd 0 column
xadcr vr_out 0 adcload
xadcs vs_out 0 adcload
.ends windowcolumn

ibdark vdd ibdark 1u
xdark cold fdd ibdark rst_a hold_a az_a cap_a shr_a shs_a vcas vrst fd_off pkt off vdd windowcolumn
iblit vdd iblit 1u
xlit coll fdl iblit rst_a hold_a az_a cap_a shr_a shs_a vcas vrst fd_off pkt off vdd windowcolumn
istep 0 coll pwl(0 0 1775n 0 1776n 0.4u)

* fine steps over the opening of Mrst, written by the model bench
.include window_guide.spice

.tran 0.5n 5300n
.control
run
set wr_singlescale
set wr_vecnames
* steps near the breakpoints need more digits of time than the default
set numdgt=12
wrdata model_window.txt v(xdark.xcol.xcore.cr) v(xlit.xcol.xcore.cr) v(fdd) v(fdl) v(cold) v(xdark.xcol.xcore.xsink.ng) v(xdark.rst)
.endc
.end
