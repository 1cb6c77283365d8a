* discas model: sequenced dark and lit rows at Tch = 250 ns, 1 us and 4 us
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
* the sequencer part with its Icarus image in the run folder, written there
* by the model bench, since d_cosim does not expand $ROOT
.include sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 2700n 0 2701n {vdd} 2725n {vdd} 2726n 0 5300n 0 5301n {vdd} 5325n {vdd} 5326n 0
+ 9400n 0 9401n {vdd} 9425n {vdd} 9426n 0 13500n 0 13501n {vdd} 13525n {vdd} 13526n 0
+ 23600n 0 23601n {vdd} 23625n {vdd} 23626n 0)

* tch = 10, 40, then 160
vt7 t7 0 pwl(0 0 13300n 0 13301n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 5150n 0 5151n {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 {vdd} 13300n {vdd} 13301n 0)
vt2 t2 0 0
vt1 t1 0 pwl(0 {vdd} 5150n {vdd} 5151n 0)
vt0 t0 0 0

* each Tch a dark row, then a lit row well inside the swing
vpkt pkt 0 pwl(0 0 2600n 0 2601n 1.05 5200n 1.05 5201n 0 9300n 0 9301n 0.4
+ 13400n 0.4 13401n 0 23500n 0 23501n 0.25)

.tran 1n 33.7u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata model_rows.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
