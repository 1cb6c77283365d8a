* discas input-referred noise at the integration bias, estimate from .noise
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

* integrating column: reset open, Cs on col, fd from the reset level of the replica
ibias vdd ibias 1u
xcol col fd fd_off vcas off on off on off off off ibias vrst vr_out vs_out vdd 0 column
vfd fd 0 dc 0.6 ac 1
* col held at vrst for the operating point only
lhold col vhold 1g
vhold vhold 0 0.3
rlr vr_out 0 1meg
rls vs_out 0 1meg

* replica in reset gives the fd level
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column
rlrr vrref 0 1meg
rlsr vsref 0 1meg
* input of the second .noise, which reads only the total at fdref
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
op
let level = v(fdref)
echo fd_level = $&level
alter vfd dc = $&level
op
echo col_bias = $&v(col)

* fd admittance, capacitive at 1 MHz
ac lin 1 1meg 1meg
set wr_singlescale
set wr_vecnames
wrdata noise_fd.txt i(vfd)

noise v(col) vfd dec 20 1 10g
setplot previous
wrdata noise.txt inoise_spectrum

* fd noise of the closed reset loop, which the row keeps when Mrst opens
noise v(fdref) vnin dec 20 1 10g
let fd_reset_noise_uv = 1e6 * onoise_total
echo fd_reset_noise_uv = $&fd_reset_noise_uv
.endc
.end
