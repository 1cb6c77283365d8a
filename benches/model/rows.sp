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
+ 2400n 0 2401n {vdd} 2425n {vdd} 2426n 0 4700n 0 4701n {vdd} 4725n {vdd} 4726n 0
+ 8500n 0 8501n {vdd} 8525n {vdd} 8526n 0 12300n 0 12301n {vdd} 12325n {vdd} 12326n 0
+ 22100n 0 22101n {vdd} 22125n {vdd} 22126n 0)

* tch = 10, 40, then 160
vt7 t7 0 pwl(0 0 12100n 0 12101n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 4550n 0 4551n {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 {vdd} 12100n {vdd} 12101n 0)
vt2 t2 0 0
vt1 t1 0 pwl(0 {vdd} 4550n {vdd} 4551n 0)
vt0 t0 0 0

* each Tch a dark row, then a lit row well inside the swing
vpkt pkt 0 pwl(0 0 2300n 0 2301n 1.05 4600n 1.05 4601n 0 8400n 0 8401n 0.4
+ 12200n 0.4 12201n 0 22000n 0 22001n 0.25)

.tran 1n 31.9u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata model_rows.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
