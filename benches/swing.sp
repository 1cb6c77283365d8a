* discas full swing at Tch = 4 us: dark, half-swing and four large packets, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 9.8 us
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 9900n 0 9901n {vdd} 9925n {vdd} 9926n 0 19700n 0 19701n {vdd} 19725n {vdd} 19726n 0
+ 29500n 0 29501n {vdd} 29525n {vdd} 29526n 0 39300n 0 39301n {vdd} 39325n {vdd} 39326n 0
+ 49100n 0 49101n {vdd} 49125n {vdd} 49126n 0)

* tch = 160
vt7 t7 0 {vdd}
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* empty, 0.058 fC near half the swing, then 0.104 to 0.129 fC, so that one row at
* every corner ends between vrst + 0.36 V and vrst + 0.4 V
vpkt pkt 0 pwl(0 0 9800n 0 9801n 0.058
+ 19600n 0.058 19601n 0.104 29400n 0.104 29401n 0.113
+ 39200n 0.113 39201n 0.119 49000n 0.119 49001n 0.129)

.tran 1n 58.9u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
