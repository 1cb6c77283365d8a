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
+ 2300n 0 2301n {vdd} 2325n {vdd} 2326n 0 4900n 0 4901n {vdd} 4925n {vdd} 4926n 0
+ 7500n 0 7501n {vdd} 7525n {vdd} 7526n 0 11600n 0 11601n {vdd} 11625n {vdd} 11626n 0
+ 15700n 0 15701n {vdd} 15725n {vdd} 15726n 0 25800n 0 25801n {vdd} 25825n {vdd} 25826n 0)

* tch = 4 for a first row that settles the column from its operating point,
* then 10, 40 and 160
vt7 t7 0 pwl(0 0 15500n 0 15501n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 7350n 0 7351n {vdd})
vt4 t4 0 0
vt3 t3 0 pwl(0 0 2100n 0 2101n {vdd} 15500n {vdd} 15501n 0)
vt2 t2 0 pwl(0 {vdd} 2100n {vdd} 2101n 0)
vt1 t1 0 pwl(0 0 2100n 0 2101n {vdd} 7350n {vdd} 7351n 0)
vt0 t0 0 0

* each Tch a dark row, then a lit row well inside the swing
vpkt pkt 0 pwl(0 0 4800n 0 4801n 0.34 7400n 0.34 7401n 0 11500n 0 11501n 0.116
+ 15600n 0.116 15601n 0 25700n 0 25701n 0.0725)

* fine steps over each opening of Mrst, written by the model bench
.include rows_guide.spice

* KLU, as in the other sequenced benches; with the 255 unselected rows in, the
* default solver found no operating point at ss_cold
.options klu

.tran 1n 35.9u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
* steps near the breakpoints need more digits of time than the default
set numdgt=12
wrdata model_rows.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
