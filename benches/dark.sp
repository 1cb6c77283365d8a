* discas dark level at Tch = 4 us: nominal rows, then rows with fd shifted by +3 and -3 sigma
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
.include $ROOT/benches/parts/sequencer.spice
.include $ROOT/benches/parts/row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* A short row first, so that the six rows at 4 us all start from a settled
* reset; the first reset after the operating point leaves fd up to 0.25 mV off.
* Then six rows 10.1 us apart: dark and lit, nominal, +3 sigma, -3 sigma.
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 2300n 0 2301n {vdd} 2325n {vdd} 2326n 0 12400n 0 12401n {vdd} 12425n {vdd} 12426n 0
+ 22500n 0 22501n {vdd} 22525n {vdd} 22526n 0 32600n 0 32601n {vdd} 32625n {vdd} 32626n 0
+ 42700n 0 42701n {vdd} 42725n {vdd} 42726n 0 52800n 0 52801n {vdd} 52825n {vdd} 52826n 0)

* tch = 4, then 160
vt7 t7 0 pwl(0 0 2200n 0 2201n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 2200n 0 2201n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 pwl(0 {vdd} 2200n {vdd} 2201n 0)
vt1 t1 0 0
vt0 t0 0 0

* 0.15 fC in the lit rows, inside the swing with the +3 sigma shift
vpkt pkt 0 pwl(0 0 12300n 0 12301n 0.15 22400n 0.15 22401n 0 32500n 0 32501n 0.15
+ 42600n 0.15 42601n 0 52700n 0 52701n 0.15)

* fd shift injector
* A 25 ns current pulse lands on fd in the Gap after Reset, 10 ns after rst falls,
* when Mrst is already off and before the Zero closes az. Its charge is set above
* 3 sigma at every corner, and the post scales the levels back to 3 sigma. The
* Icarus runtime serves only one analysis a run, so no .noise can run here.
.param shift_charge = 0.09f
vsign sign 0 pwl(0 0 22400n 0 22401n 1 42600n 1 42601n -1)
vgate gate 0 pulse(0 1 2727n 1n 1n 24n 10100n)
binject 0 fd i = v(sign) * v(gate) * {shift_charge} / 25n

.tran 1n 62.9u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata dark.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
