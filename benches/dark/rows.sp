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
* Then seven rows 9.8 us apart: dark and lit nominal, dark and lit with fd
* 3 sigma high, the same 3 sigma low, and a dark row with the gates 3 sigma high.
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 2000n 0 2001n {vdd} 2025n {vdd} 2026n 0 11800n 0 11801n {vdd} 11825n {vdd} 11826n 0
+ 21600n 0 21601n {vdd} 21625n {vdd} 21626n 0 31400n 0 31401n {vdd} 31425n {vdd} 31426n 0
+ 41200n 0 41201n {vdd} 41225n {vdd} 41226n 0 51000n 0 51001n {vdd} 51025n {vdd} 51026n 0
+ 60800n 0 60801n {vdd} 60825n {vdd} 60826n 0)

* tch = 4, then 160
vt7 t7 0 pwl(0 0 1900n 0 1901n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 1900n 0 1901n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 pwl(0 {vdd} 1900n {vdd} 1901n 0)
vt1 t1 0 0
vt0 t0 0 0

* 0.15 fC in the lit rows, inside the swing with the fd shifts
vpkt pkt 0 pwl(0 0 11700n 0 11701n 0.0435 21500n 0.0435 21501n 0 31300n 0 31301n 0.0435
+ 41100n 0.0435 41101n 0 50900n 0 50901n 0.0435 60700n 0.0435 60701n 0)

* fd shift injector
* A 25 ns current pulse lands on fd in the Gap after Reset, 10 ns after rst falls,
* when Mrst is already off and before az closes. The dark bench sets its charge a
* little above 3 sigma of the reset noise and the reset pair's mismatch, and
* scales the levels back to 3 sigma.
.param shift_charge = 0.1f
vsign sign 0 pwl(0 0 21500n 0 21501n 1 41100n 1 41101n -1 60700n -1 60701n 0)
vpulse pulse 0 pulse(0 1 2427n 1n 1n 24n 9800n)
binject 0 fd i = v(sign) * v(pulse) * {shift_charge} / 25n

* gate shift injector
* A 15 ns pulse lands on the held gates in the Gap after Zero, once az is open
* and before the clamp closes, with a charge a little above 3 sigma of the
* noise sampled there.
.param gate_charge = 0.3f
vgsign gsign 0 pwl(0 0 60700n 0 60701n 1)
vgpulse gpulse 0 pulse(0 1 2717n 1n 1n 14n 9800n)
bgates 0 xcol.xcore.xsink.ng i = v(gsign) * v(gpulse) * {gate_charge} / 15n

.tran 1n 70.6u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd) v(xcol.xcore.xsink.ng)
run
set wr_singlescale
set wr_vecnames
wrdata dark.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd) v(xcol.xcore.xsink.ng)
.endc
.end
