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
* Then six rows 9.5 us apart: dark and lit, nominal, +3 sigma, -3 sigma.
vstart start_s 0 pwl(0 0 100n 0 101n {vdd} 125n {vdd} 126n 0
+ 1700n 0 1701n {vdd} 1725n {vdd} 1726n 0 11200n 0 11201n {vdd} 11225n {vdd} 11226n 0
+ 20700n 0 20701n {vdd} 20725n {vdd} 20726n 0 30200n 0 30201n {vdd} 30225n {vdd} 30226n 0
+ 39700n 0 39701n {vdd} 39725n {vdd} 39726n 0 49200n 0 49201n {vdd} 49225n {vdd} 49226n 0)

* tch = 4, then 160
vt7 t7 0 pwl(0 0 1600n 0 1601n {vdd})
vt6 t6 0 0
vt5 t5 0 pwl(0 0 1600n 0 1601n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 pwl(0 {vdd} 1600n {vdd} 1601n 0)
vt1 t1 0 0
vt0 t0 0 0

* 0.15 fC in the lit rows, inside the swing with the +3 sigma shift
vpkt pkt 0 pwl(0 0 11100n 0 11101n 0.15 20600n 0.15 20601n 0 30100n 0 30101n 0.15
+ 39600n 0.15 39601n 0 49100n 0 49101n 0.15)

* fd shift injector
* A 25 ns current pulse lands on fd in the Gap after Reset, 10 ns after rst falls,
* when Mrst is already off and before Clamp r moves col. Its charge is set above
* 3 sigma at every corner, and the post scales the levels back to 3 sigma. The
* Icarus runtime serves only one analysis a run, so no .noise can run here.
.param shift_charge = 0.09f
vsign sign 0 pwl(0 0 20600n 0 20601n 1 39600n 1 39601n -1)
vgate gate 0 pulse(0 1 2127n 1n 1n 24n 9500n)
binject 0 fd i = v(sign) * v(gate) * {shift_charge} / 25n

.tran 1n 58.7u
.control
save v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata dark.txt v(rst) v(tg) v(caprst) v(shs) v(fd) v(xcol.xcore.cr) v(xcol.xcore.cs) v(xadcr.sample) v(xadcs.sample) i(vdd)
.endc
.end
