* discas input-referred noise at the integration bias with the sink's gates held, estimate from .noise
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/colcore.spice
.include $ROOT/cells/column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6
vhigh hi 0 {vdd}
xdhi hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xdlo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* integrating column: reset open, Cs on col, az open, gates held off the reference.
* The column's parts are placed here, as in column.spice, so that the gates
* inside the core are reached by a name that a drawn core also has.
ibias vdd ibias 1u
xpix colp fd vcas off on vdd 0 gmcell
ccoup colp fd 0.01f
xrows colp col fd_off vdd 0 colwire
xcore col ibias vrst off on off off on vr_out vs_out vdd 0 colcore
vfd fd 0 dc 0.6 ac 1
* col at vrst and the gates at the Zero level, for the operating point only
lhold col vhold 1g
vhold vhold 0 0.3
lgates xcore.xsink.ng vgates 1g
vgates vgates 0 0.4
rlr vr_out 0 1meg
rls vs_out 0 1meg

* replica in Reset gives the fd level
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column
rlrr vrref 0 1meg
rlsr vsref 0 1meg
* input of the .noise that reads only the total at fdref
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* replica in Zero gives the gates' level
ibzero vdd ibzero 1u
xzpix czerop fdzero vcas off on vdd 0 gmcell
czcoup czerop fdzero 0.01f
xzrows czerop czero fd_off vdd 0 colwire
xzcore czero ibzero vrst off off off on on vrzero vszero vdd 0 colcore
vfdzero fdzero 0 0.6
rlrz vrzero 0 1meg
rlsz vszero 0 1meg

.control
op
let level = v(fdref)
echo fd_level = $&level
alter vfd dc = $&level
alter vfdzero dc = $&level
op
let gates = v(xzcore.xsink.ng)
echo gate_level = $&gates
alter vgates dc = $&gates
op
echo col_bias = $&v(col)
set wr_singlescale
set wr_vecnames
wrdata noise_gates.txt v(xzcore.xsink.ng) v(xcore.xsink.ng)

* fd admittance, capacitive at 1 MHz
ac lin 1 1meg 1meg
wrdata noise_fd.txt i(vfd)

* input-referred noise at fd with each device's share
noise v(col) vfd dec 20 1 10g 1
setplot previous
wrdata noise.txt all

* fd noise of the closed reset loop, which the row keeps when Mrst opens
noise v(fdref) vnin dec 20 1 10g
let fd_reset_noise_uv = 1e6 * onoise_total
echo fd_reset_noise_uv = $&fd_reset_noise_uv
.endc
.end
