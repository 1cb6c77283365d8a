* discas linearity: nine rows at Tch = 1 us, packets from empty to beyond the swing
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 3.5 us
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 3600n 0 3601n {vdd} 3625n {vdd} 3626n 0 7100n 0 7101n {vdd} 7125n {vdd} 7126n 0
+ 10600n 0 10601n {vdd} 10625n {vdd} 10626n 0 14100n 0 14101n {vdd} 14125n {vdd} 14126n 0
+ 17600n 0 17601n {vdd} 17625n {vdd} 17626n 0 21100n 0 21101n {vdd} 21125n {vdd} 21126n 0
+ 24600n 0 24601n {vdd} 24625n {vdd} 24626n 0 28100n 0 28101n {vdd} 28125n {vdd} 28126n 0)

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
vpkt pkt 0 pwl(0 0 3500n 0 3501n 0.4
+ 7000n 0.4 7001n 0.8 10500n 0.8 10501n 1.05
+ 14000n 1.05 14001n 1.17 17500n 1.17 17501n 1.28
+ 21000n 1.28 21001n 1.4 24500n 1.4 24501n 1.53
+ 28000n 1.53 28001n 1.67)

.tran 1n 31.6u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
