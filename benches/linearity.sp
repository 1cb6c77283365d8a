* discas linearity: thirteen rows at Tch = 1 us, packets from empty to beyond the swing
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
+ 30900n 0 30901n {vdd} 30925n {vdd} 30926n 0 35300n 0 35301n {vdd} 35325n {vdd} 35326n 0
+ 39700n 0 39701n {vdd} 39725n {vdd} 39726n 0 44100n 0 44101n {vdd} 44125n {vdd} 44126n 0
+ 48500n 0 48501n {vdd} 48525n {vdd} 48526n 0 52900n 0 52901n {vdd} 52925n {vdd} 52926n 0)

* tch = 40
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Even steps of 0.0478 fC, so that the rows inside the swing are evenly spaced in fd
* step at every corner and the top one lies within 10 % of vrst + 0.4 V at every
* corner with the pedestal (the swing ends near 0.44 fC at ff_hot and 0.57 fC at ss_hot)
vpkt pkt 0 pwl(0 0 4400n 0 4401n 0.0478
+ 8800n 0.0478 8801n 0.0956 13200n 0.0956 13201n 0.1434
+ 17600n 0.1434 17601n 0.1912 22000n 0.1912 22001n 0.2390
+ 26400n 0.2390 26401n 0.2868 30800n 0.2868 30801n 0.3346
+ 35200n 0.3346 35201n 0.3824 39600n 0.3824 39601n 0.4302
+ 44000n 0.4302 44001n 0.4780 48400n 0.4780 48401n 0.5258
+ 52800n 0.5258 52801n 0.5736)

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 1n 57.3u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
