* discas dark bench: reset noise on fd, sampled noise on the held gates, fd and gate capacitance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

* column in Reset: the fd level and the reset loop's noise on fd
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column
rlrr vrref 0 1meg
rlsr vsref 0 1meg

* column in Zero, fd at the reset level: the Zero loop's noise on the gates
ibzero vdd ibzero 1u
xzero czero fdzero fd_off vcas off on off off off on on ibzero vrst vrzero vszero vdd 0 column
vfdzero fdzero 0 0.6
rlrz vrzero 0 1meg
rlsz vszero 0 1meg

* column integrating with the gates held at the Zero level: fd and gate capacitance
ibheld vdd ibheld 1u
xheld colheld fdheld fd_off vcas off on off on off off on ibheld vrst vrheld vsheld vdd 0 column
vfdheld fdheld 0 dc 0.6 ac 0
igates 0 xheld.xcore.xsink.ng dc 0 ac 0
lhold colheld vhold 1g
vhold vhold 0 0.3
lgates xheld.xcore.xsink.ng vgates 1g
vgates vgates 0 0.4
rlrh vrheld 0 1meg
rlsh vsheld 0 1meg

* input of the .noise runs, which read only the totals at their outputs
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
op
let level = v(fdref)
echo fd_level = $&level
alter vfdzero dc = $&level
alter vfdheld dc = $&level
op
let gates = v(xzero.xcore.xsink.ng)
echo gate_level = $&gates
alter vgates dc = $&gates
op

alter vfdheld acmag = 1
ac lin 1 1meg 1meg
let cfd = -imag(i(vfdheld)) / (2 * pi * 1e6)
echo fd_capacitance = $&cfd
alter vfdheld acmag = 0
alter igates acmag = 1
ac lin 1 1meg 1meg
let cgates = imag(1 / v(xheld.xcore.xsink.ng)) / (2 * pi * 1e6)
echo gate_capacitance = $&cgates

noise v(fdref) vnin dec 20 1 10g
let reset_noise = onoise_total
echo fd_reset_noise = $&reset_noise
noise v(xzero.xcore.xsink.ng) vnin dec 20 1 10g
let gate_noise = onoise_total
echo gate_noise = $&gate_noise
.endc
.end
