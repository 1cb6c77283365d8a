* discas dark bench: sequenced rows at Tch = 4 us with fd and the held gates shifted by 3 sigma
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
.include $ROOT/benches/parts/pixel_bench.spice
* the sequencer and the row bench, copied into the run folder by the dark bench
* with the sequencer's image and the row position
.include sequencer.spice
.include row_bench.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* A short row first, so that the rows at 4 us all start from a settled reset.
* Then seven rows 10.1 us apart: dark and lit nominal, dark and lit with fd
* 3 sigma high, the same 3 sigma low, and a dark row with the gates 3 sigma high.
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 2300n 0 2301n {vdd} 2325n {vdd} 2326n 0 12400n 0 12401n {vdd} 12425n {vdd} 12426n 0
+ 22500n 0 22501n {vdd} 22525n {vdd} 22526n 0 32600n 0 32601n {vdd} 32625n {vdd} 32626n 0
+ 42700n 0 42701n {vdd} 42725n {vdd} 42726n 0 52800n 0 52801n {vdd} 52825n {vdd} 52826n 0
+ 62900n 0 62901n {vdd} 62925n {vdd} 62926n 0)

* tch = 4, then 160
vt7 t7 0 pwl(0 0 2200n 0 2201n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 2200n 0 2201n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 pwl(0 {vdd} 2200n {vdd} 2201n 0)
vt1 t1 0 0
vt0 t0 0 0

* 0.15 fC in the lit rows, inside the swing with the fd shifts
vpkt pkt 0 pwl(0 0 12300n 0 12301n 0.0435 22400n 0.0435 22401n 0 32500n 0 32501n 0.0435
+ 42600n 0.0435 42601n 0 52700n 0 52701n 0.0435 62800n 0.0435 62801n 0)

* fd shift injector
* A 25 ns current pulse lands on fd in the Gap after Reset, 10 ns after rst falls,
* when Mrst is already off and before az closes. The dark bench sets its charge a
* little above 3 sigma of the reset noise and the reset pair's mismatch, and
* scales the levels back to 3 sigma.
.param shift_charge = 0.1f
vsign sign 0 pwl(0 0 22400n 0 22401n 1 42600n 1 42601n -1 62800n -1 62801n 0)
vpulse pulse 0 pulse(0 1 2727n 1n 1n 24n 10100n)
binject 0 fd i = v(sign) * v(pulse) * {shift_charge} / 25n

* gate shift injector
* A 15 ns pulse lands on the held gates in the Gap after Zero, once az is open
* and before the clamp closes, with a charge a little above 3 sigma of the
* noise sampled there.
.param gate_charge = 0.3f
vgsign gsign 0 pwl(0 0 62800n 0 62801n 1)
vgpulse gpulse 0 pulse(0 1 3017n 1n 1n 14n 10100n)
bgates 0 xcol.xcore.xsink.ng i = v(gsign) * v(gpulse) * {gate_charge} / 15n

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

.tran 1n 73u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd) v(xcol.xcore.xsink.ng)
run
set wr_singlescale
set wr_vecnames
wrdata dark.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd) v(xcol.xcore.xsink.ng)
.endc
.end
