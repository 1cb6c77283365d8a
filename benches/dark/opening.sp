* discas dark bench: fd frozen by the reset pair as Mrst opens
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rowpos = 1

vdd vdd 0 {vdd}
ibias vdd ibias 1u
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
vlow lo 0 0

* rst and rst_b through their kit drivers and row lines, azhold rising on the same edge.
* Reset ends at 20 ns, since the operating point already is the settled Reset: a
* Reset of 300 ns, as in a row, gave the same step to seven digits.
vreset reset_a 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xdrst reset_a 0 0 vdd vdd rst_d sky130_fd_sc_hd__buf_1
xdrstb reset_a 0 0 vdd vdd rstb_d sky130_fd_sc_hd__inv_1
xdazh hold_a 0 0 vdd vdd azhold sky130_fd_sc_hd__buf_2
vhold hold_a 0 pwl(0 0 20n 0 21n {vdd})
xlrst rst_d rst 0 rowline pos={rowpos}
xlrstb rstb_d rst_b 0 rowline pos={rowpos}

xcol col fd fd_off vcas rst rst_b lo lo lo lo azhold ibias vrst vr_out vs_out vdd 0 column
xadcr vr_out 0 adcload
xadcs vs_out 0 adcload

.control
tran 0.2n 70n
meas tran before find v(fd) at=15n
meas tran after find v(fd) at=65n
let step = after - before
echo fd_step = $&step
.endc
.end
