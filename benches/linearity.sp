* discas linearity: thirteen rows at Tch = 1 us, packets from empty to beyond the swing
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 4.1 us, so that the held levels recover from the clamp of a large
* row before they are read
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 4200n 0 4201n {vdd} 4225n {vdd} 4226n 0 8300n 0 8301n {vdd} 8325n {vdd} 8326n 0
+ 12400n 0 12401n {vdd} 12425n {vdd} 12426n 0 16500n 0 16501n {vdd} 16525n {vdd} 16526n 0
+ 20600n 0 20601n {vdd} 20625n {vdd} 20626n 0 24700n 0 24701n {vdd} 24725n {vdd} 24726n 0
+ 28800n 0 28801n {vdd} 28825n {vdd} 28826n 0 32900n 0 32901n {vdd} 32925n {vdd} 32926n 0
+ 37000n 0 37001n {vdd} 37025n {vdd} 37026n 0 41100n 0 41101n {vdd} 41125n {vdd} 41126n 0
+ 45200n 0 45201n {vdd} 45225n {vdd} 45226n 0 49300n 0 49301n {vdd} 49325n {vdd} 49326n 0)

* tch = 40
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Even steps of 0.04 fC, so that the rows inside the swing are evenly spaced in fd
* step at every corner and the top one lies within 10 % of vrst + 0.4 V wherever
* the swing ends above 0.4 fC
vpkt pkt 0 pwl(0 0 4100n 0 4101n 0.04
+ 8200n 0.04 8201n 0.08 12300n 0.08 12301n 0.12
+ 16400n 0.12 16401n 0.16 20500n 0.16 20501n 0.2
+ 24600n 0.2 24601n 0.24 28700n 0.24 28701n 0.28
+ 32800n 0.28 32801n 0.32 36900n 0.32 36901n 0.36
+ 41000n 0.36 41001n 0.4 45100n 0.4 45101n 0.44
+ 49200n 0.44 49201n 0.48)

.tran 1n 53.4u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
