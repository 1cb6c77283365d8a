* discas full swing at Tch = 4 us: dark, half-swing and four large packets, sequenced
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* a row every 9.5 us
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 9600n 0 9601n {vdd} 9625n {vdd} 9626n 0 19100n 0 19101n {vdd} 19125n {vdd} 19126n 0
+ 28600n 0 28601n {vdd} 28625n {vdd} 28626n 0 38100n 0 38101n {vdd} 38125n {vdd} 38126n 0
+ 47600n 0 47601n {vdd} 47625n {vdd} 47626n 0)

* tch = 160
vt7 t7 0 {vdd}
vt6 t6 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* empty, 0.2 fC near half the swing, then 0.285 to 0.385 fC in steps of about
* 10 %, so that one row at every corner ends between vrst + 0.36 V and
* vrst + 0.4 V even if the dark level moves by 30 mV
vpkt pkt 0 pwl(0 0 9500n 0 9501n 0.2
+ 19000n 0.2 19001n 0.285 28500n 0.285 28501n 0.315
+ 38000n 0.315 38001n 0.348 47500n 0.348 47501n 0.385)

.tran 1n 57.1u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
