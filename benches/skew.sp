* discas shs driver skew: one lit row at Tch = 1 us, normal shs against two more buffers
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0)

* tch = 40
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* about half the swing
vpkt pkt 0 0.232

* second column on the same row and sequencer, shs delayed by two kit buffers
xlate1 shs 0 0 vdd vdd shs_mid sky130_fd_sc_hd__buf_2
xlate2 shs_mid 0 0 vdd vdd shs_late sky130_fd_sc_hd__buf_2
ibiaslate vdd ibias_late 1u
rvrstlate vrst_s vrst_late 200
xpdlate fd_late tg pkt 0 ppd
xlate col_late fd_late fd_off vcas rst rst_b shr shs_late caprst az azhold ibias_late vrst_late vr_late vs_late vdd 0 column
xadcrlate vr_late 0 adcload
xadcslate vs_late 0 adcload

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 0.5n 4.3u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
+ v(shs_late) v(fd_late) v(xlate.xcore.cr) v(xlate.xcore.cs) v(xadcrlate.sample) v(xadcslate.sample)
run
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
+ v(shs_late) v(fd_late) v(xlate.xcore.cr) v(xlate.xcore.cs) v(xadcrlate.sample) v(xadcslate.sample)
.endc
.end
