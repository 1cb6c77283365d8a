* discas gain ratio: dark and lit rows at 250 ns, then at 4 us, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0 2700n 0 2701n {vdd} 2725n {vdd} 2726n 0
+ 5300n 0 5301n {vdd} 5325n {vdd} 5326n 0 15400n 0 15401n {vdd} 15425n {vdd} 15426n 0)

* tch = 10 for the first two rows, then 160
vt7 t7 0 pwl(0 0 5100n 0 5101n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 5100n 0 5101n {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 {vdd} 5100n {vdd} 5101n 0)
vt2 t2 0 0
vt1 t1 0 pwl(0 {vdd} 5100n {vdd} 5101n 0)
vt0 t0 0 0

* dark and 0.34 fC at 250 ns (at least 50 mV out), dark and 0.0725 fC at 4 us (inside the swing)
vpkt pkt 0 pwl(0 0 2600n 0 2601n 0.34 5200n 0.34 5201n 0 15300n 0 15301n 0.0725)

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 1n 25.5u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata ratio.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
