* discas column: a dark row then a lit row at Tch = 1 us, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0 4100n 0 4101n {vdd} 4125n {vdd} 4126n 0)

* tch = 40
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* empty packet in the first row, 0.4 fC in the second
vpkt pkt 0 pwl(0 0 4000n 0 4001n 0.116)

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 1n 8.2u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata column.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
