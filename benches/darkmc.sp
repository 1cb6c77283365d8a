* discas dark level under mismatch: one dark row at Tch = 4 us, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a short row first, so that the 4 us row starts from a settled reset
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0 2300n 0 2301n {vdd} 2325n {vdd} 2326n 0)

* tch = 4, then 160
vt7 t7 0 pwl(0 0 2200n 0 2201n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 2200n 0 2201n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 pwl(0 {vdd} 2200n {vdd} 2201n 0)
vt1 t1 0 0
vt0 t0 0 0

vpkt pkt 0 0

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 1n 12.4u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata darkmc.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
