* discas model: block characterisation of the column at one corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/column.spice
* the sink alone for the split of the column's conductance; a schematic core
* already brings it, and ngspice then keeps the first copy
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

* replica in Reset gives the fd level
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column

* replica in Zero gives the level at which the sink's gates hold the pixel's current
ibzero vdd ibzero 1u
xzero czero fdzero fd_off vcas off on off off off on on ibzero vrst vrzero vszero vdd 0 column
vfdzero fdzero 0 0.6

* integrating on Cr with the gates held off the reference, col and fd driven:
* pixel and sink currents, admittances, follower transfer through the closed
* sample switch. The inductor holds the gates at the Zero level in the sweeps
* and leaves them free in .ac, as they are once az opens.
ibg vdd ibg 1u
xg colg fdg fd_off vcas off on on off off off on ibg vrst vrg vsg vdd 0 column
vcol colg 0 dc 0.3 ac 0
vfd fdg 0 dc 0.6 ac 0
lgates xg.xcore.xsink.ng vgates 1g
vgates vgates 0 0.4

* the same with col free, for the noise spectra; the inductors hold col at
* vrst and the gates at the Zero level for the operating point only
ibn vdd ibn 1u
xn coln fdn fd_off vcas off on on off off off on ibn vrst vrn vsn vdd 0 column
vfdn fdn 0 dc 0.6 ac 1
lhold coln vhold 1g
vhold vhold 0 0.3
lgatesn xn.xcore.xsink.ng vgates 1g

* the column's parts alone on a col that follows vcol, each through its own
* ammeter: the selected pixel with fd at its reset level, the 255 off rows, and
* the sink with its gates held at the Zero level
ealone colalone 0 colg 0 1
vpixel colalone colpixel 0
xpixel colpixel fdpixel vcas off on vdd 0 gmcell
vfdpixel fdpixel 0 0.6
vrows colalone colrows 0
xrowsalone colrows colrows_core fd_off vdd 0 colwire
vsink colalone colsink 0
ibsink vdd ibsink 1u
xsinkalone colsink ibsink vbpsink off on vdd 0 sink
lgatessink xsinkalone.ng vgates 1g

* input of the .noise that reads only the closed reset loop's total at fdref
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.control
op
let fd_level = v(fdref)
echo fd_level = $&fd_level
* down far enough for the full swing at 250 ns, which needs 0.25 V of fd at ss_cold
let fd_low = fd_level - 0.3
* fd sits up to a few mV above its reset level once Mrst opens on the small fd
let fd_high = fd_level + 0.04
set fd_sweep = ( $&fd_low $&fd_high )
alter vfd dc = $&fd_level
alter vfdn dc = $&fd_level
alter vfdzero dc = $&fd_level
alter vfdpixel dc = $&fd_level
op
let gate_level = v(xzero.xcore.xsink.ng)
echo gate_level = $&gate_level
echo zero_level = $&v(czero)
let gate_low = gate_level - 0.002
let gate_high = gate_level + 0.002
set gates = $&gate_level
set gate_sweep = ( $&gate_low $&gate_high )
alter vgates dc = $gates
set wr_singlescale
set wr_vecnames

* sink current and the units' drains against the held gates, col at vrst
dc vgates $gate_sweep[1] $gate_sweep[2] 0.001
wrdata model_gates.txt i(vcol) v(xg.xcore.xsink.no)
alter vgates dc = $gates

* pixel current against fd, col at vrst
dc vfd $fd_sweep[1] $fd_sweep[2] 0.001
wrdata model_fd.txt i(vcol)

* column current, follower output and the sink units' drains against col, fd
* at its reset level, and the current into each part alone
dc vcol 0.2 1.0 0.005
wrdata model_col.txt i(vcol) v(vrg) v(xg.xcore.xsink.no) i(vpixel) i(vrows) i(vsink)

* col admittance, col to fd coupling and the held gates following the units'
* drains, then fd admittance
alter vcol acmag = 1
ac lin 1 1meg 1meg
wrdata model_col_ac.txt i(vcol) i(vfd) v(xg.xcore.xsink.ng) v(xg.xcore.xsink.no)
* the held gates and the units' drains again well below the drains' pole,
* as slowly as the windows move them
ac lin 1 10k 10k
wrdata model_gates_ac.txt v(xg.xcore.xsink.ng) v(xg.xcore.xsink.no)

* col capacitance over the swing, since the junctions on col shrink as it
* rises, and the col to fd coupling, which grows as col nears the cascode's
* source. At 10 kHz, since at 1 MHz the sample switch's resistance near
* col = 0.75 V at ss_cold hid Cr, which a window of a microsecond still sees.
foreach level 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
alter vcol dc = $level
ac lin 1 10k 10k
let capacitance = -imag(i(vcol)) / (2 * pi * 1e4)
let coupling = imag(i(vfd)) / (2 * pi * 1e4)
echo capacitance $level $&capacitance
echo coupling $level $&coupling
end
alter vcol dc = 0.3
alter vcol acmag = 0
alter vfd acmag = 1
ac lin 1 1meg 1meg
wrdata model_fd_ac.txt i(vfd)

* input-referred noise at fd with each device's share
noise v(coln) vfdn dec 20 1 10g 1
setplot previous
wrdata model_noise.txt all

* fd noise of the closed reset loop, which the row keeps when Mrst opens
noise v(fdref) vnin dec 20 1 10g
let fd_reset_noise = onoise_total
echo fd_reset_noise = $&fd_reset_noise
.endc
.end
