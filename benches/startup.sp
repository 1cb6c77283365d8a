* discas reset start-up from the worst fd and col states
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* shared bias and row lines
vdd vdd 0 {vdd}
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
vhigh hi 0 {vdd}
xdrst hi 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xdrstb hi 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2
xdlow 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
* the clamp stays closed through the first clock of Reset, as the sequencer drives it
vclamp clamp_a 0 pwl(0 {vdd} 25n {vdd} 26n 0)
xdcap clamp_a 0 0 vdd vdd cap sky130_fd_sc_hd__buf_2

* one column for each starting state: fd low or high, col at vrst, low or high
ib1 vdd ib1 1u
ib2 vdd ib2 1u
ib3 vdd ib3 1u
ib4 vdd ib4 1u
ib5 vdd ib5 1u
ib6 vdd ib6 1u
x1 c1 fd1 fd_off vcas rst rst_b lo lo cap lo lo ib1 vrst vr1 vs1 vdd 0 column
x2 c2 fd2 fd_off vcas rst rst_b lo lo cap lo lo ib2 vrst vr2 vs2 vdd 0 column
x3 c3 fd3 fd_off vcas rst rst_b lo lo cap lo lo ib3 vrst vr3 vs3 vdd 0 column
x4 c4 fd4 fd_off vcas rst rst_b lo lo cap lo lo ib4 vrst vr4 vs4 vdd 0 column
x5 c5 fd5 fd_off vcas rst rst_b lo lo cap lo lo ib5 vrst vr5 vs5 vdd 0 column
x6 c6 fd6 fd_off vcas rst rst_b lo lo cap lo lo ib6 vrst vr6 vs6 vdd 0 column
.ic v(fd1)=0 v(c1)=0.3 v(fd2)=0 v(c2)=0 v(fd3)=0 v(c3)={vdd}
.ic v(fd4)={vdd} v(c4)=0.3 v(fd5)={vdd} v(c5)=0 v(fd6)={vdd} v(c6)={vdd}
rl1 vr1 0 1meg
rl2 vr2 0 1meg
rl3 vr3 0 1meg
rl4 vr4 0 1meg
rl5 vr5 0 1meg
rl6 vr6 0 1meg
rs1 vs1 0 1meg
rs2 vs2 0 1meg
rs3 vs3 0 1meg
rs4 vs4 0 1meg
rs5 vs5 0 1meg
rs6 vs6 0 1meg

* KLU gives the same figures as the default solver in about a tenth less time
.options klu

* Each level is read at the end, and must hold within 1 mV for 1 us before it. The
* slowest start is near 300 ns, so 2 us leaves room for one up to 1 us.
.tran 1n 2u
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(fd1) v(fd2) v(fd3) v(fd4) v(fd5) v(fd6)
.endc
.end
