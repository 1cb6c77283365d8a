* discas Zero loop gain, broken at the sink's output gates
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/sink.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
vhigh hi 0 {vdd}
xdhi hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xdlo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* forward path: the column integrating, az open and the gates off the
* reference, fd at the reset level of the replica. The column's parts are placed
* here, as in column.spice, so that the gates inside the core are reached by a
* name that a drawn core also has.
ibias vdd ibias 1u
xpix colp fd vcas off on vdd 0 gmcell
ccoup colp fd 0.01f
xrows colp col fd_off vdd 0 colwire
xcore col ibias vrst off off off off on vr_out vs_out vdd 0 colcore
vfd fd 0 0.6
rlr vr_out 0 1meg
rls vs_out 0 1meg

* return path: a second sink on col gives the closed az switch and the gate
* load. With no bias its cascode is off, so it carries no current of its own.
* Its units' drains follow the forward units' drains, since with the drains
* left at 0 V the units sit in triode with a fifth more gate capacitance and no
* Miller step, which read 4 degrees of margin too many.
xret col 0 vbpret on on vdd 0 sink
ereplica xret.no 0 xcore.xsink.no 0 1

* The gates are reached by their name inside the core, since they are no port.
lbreak xret.ng xcore.xsink.ng 1g
cinj xcore.xsink.ng src 1
vsrc src 0 dc 0 ac 1

* replica in reset gives the fd level
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column
rlrr vrref 0 1meg
rlsr vsref 0 1meg

.control
op
let level = v(fdref)
echo fd_level = $&level
alter vfd dc = $&level
op
echo col_zero = $&v(col)
echo gates_zero = $&v(xcore.xsink.ng)
ac dec 40 1k 10g
set wr_singlescale
set wr_vecnames
wrdata zloop.txt v(xret.ng) v(xcore.xsink.ng)
.endc
.end
