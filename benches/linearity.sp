* discas linearity: nine rows at Tch = 1 us, packets from empty to beyond the swing
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 4.4 us, so that the held levels recover from the clamp of a large
* row before they are read
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 4500n 0 4501n {vdd} 4525n {vdd} 4526n 0 8900n 0 8901n {vdd} 8925n {vdd} 8926n 0
+ 13300n 0 13301n {vdd} 13325n {vdd} 13326n 0 17700n 0 17701n {vdd} 17725n {vdd} 17726n 0
+ 22100n 0 22101n {vdd} 22125n {vdd} 22126n 0 26500n 0 26501n {vdd} 26525n {vdd} 26526n 0
+ 30900n 0 30901n {vdd} 30925n {vdd} 30926n 0 35300n 0 35301n {vdd} 35325n {vdd} 35326n 0)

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
vpkt pkt 0 pwl(0 0 4400n 0 4401n 0.4
+ 8800n 0.4 8801n 0.8 13200n 0.8 13201n 1.05
+ 17600n 1.05 17601n 1.17 22000n 1.17 22001n 1.28
+ 26400n 1.28 26401n 1.4 30800n 1.4 30801n 1.53
+ 35200n 1.53 35201n 1.67)

.tran 1n 39.6u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
