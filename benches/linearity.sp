* discas linearity: nine rows at Tch = 1 us, packets from empty to beyond the swing
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 3.8 us, so that the held levels recover from the clamp of a large
* row before they are read
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 3900n 0 3901n {vdd} 3925n {vdd} 3926n 0 7700n 0 7701n {vdd} 7725n {vdd} 7726n 0
+ 11500n 0 11501n {vdd} 11525n {vdd} 11526n 0 15300n 0 15301n {vdd} 15325n {vdd} 15326n 0
+ 19100n 0 19101n {vdd} 19125n {vdd} 19126n 0 22900n 0 22901n {vdd} 22925n {vdd} 22926n 0
+ 26700n 0 26701n {vdd} 26725n {vdd} 26726n 0 30500n 0 30501n {vdd} 30525n {vdd} 30526n 0)

* tch = 40
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* even steps to 1.05 fC, then steps of about 9 % so that every corner has a row
* just under vrst + 0.4 V and four below it, with room for the dark level to move
vpkt pkt 0 pwl(0 0 3800n 0 3801n 0.4
+ 7600n 0.4 7601n 0.8 11400n 0.8 11401n 1.05
+ 15200n 1.05 15201n 1.17 19000n 1.17 19001n 1.28
+ 22800n 1.28 22801n 1.4 26600n 1.4 26601n 1.53
+ 30400n 1.53 30401n 1.67)

.tran 1n 34.2u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
