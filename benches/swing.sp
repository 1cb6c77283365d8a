* discas full swing at Tch = 4 us: dark, half-swing and four large packets, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 10.1 us
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 10200n 0 10201n {vdd} 10225n {vdd} 10226n 0 20300n 0 20301n {vdd} 20325n {vdd} 20326n 0
+ 30400n 0 30401n {vdd} 30425n {vdd} 30426n 0 40500n 0 40501n {vdd} 40525n {vdd} 40526n 0
+ 50600n 0 50601n {vdd} 50625n {vdd} 50626n 0)

* tch = 160
vt7 t7 0 {vdd}
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* empty, 0.073 fC near half the swing, then 0.100 to 0.133 fC, so that one row at
* every corner ends between vrst + 0.36 V and vrst + 0.4 V with the pedestal: the
* swing ends near 0.106 fC at ff_hot, 0.123 fC at tt, 0.140 fC at ss_hot and
* 0.143 fC at ss_cold
vpkt pkt 0 pwl(0 0 10100n 0 10101n 0.073
+ 20200n 0.073 20201n 0.100 30300n 0.100 30301n 0.118
+ 40400n 0.118 40401n 0.127 50500n 0.127 50501n 0.133)

.tran 1n 60.7u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
