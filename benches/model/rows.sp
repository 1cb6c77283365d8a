* discas model: sequenced dark and lit rows at Tch = 250 ns, 1 us and 4 us
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
* the sequencer part with its Icarus image in the run folder, written there
* by the model bench, since d_cosim does not expand $ROOT
.include sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 2100n 0 2101n {vdd} 2125n {vdd} 2126n 0 4100n 0 4101n {vdd} 4125n {vdd} 4126n 0
+ 7600n 0 7601n {vdd} 7625n {vdd} 7626n 0 11100n 0 11101n {vdd} 11125n {vdd} 11126n 0
+ 20600n 0 20601n {vdd} 20625n {vdd} 20626n 0)

* tch = 10, 40, then 160
vt7 t7 0 pwl(0 0 10900n 0 10901n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 3950n 0 3951n {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 {vdd} 10900n {vdd} 10901n 0)
vt2 t2 0 0
vt1 t1 0 pwl(0 {vdd} 3950n {vdd} 3951n 0)
vt0 t0 0 0

* each Tch a dark row, then a lit row well inside the swing
vpkt pkt 0 pwl(0 0 2000n 0 2001n 1.05 4000n 1.05 4001n 0 7500n 0 7501n 0.4
+ 11000n 0.4 11001n 0 20500n 0 20501n 0.25)

.tran 1n 30.1u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata model_rows.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
