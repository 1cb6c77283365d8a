* discas model: block characterisation of the column at one corner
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

* replica in Reset gives the fd level
ibref vdd ibref 1u
xref cref fdref fd_off vcas on off off off off off off ibref vrst vrref vsref vdd 0 column

* integrating on Cr, col and fd driven: pixel and sink currents, admittances,
* follower transfer through the closed sample switch
ibg vdd ibg 1u
xg colg fdg fd_off vcas off on on off off off off ibg vrst vrg vsg vdd 0 column
vcol colg 0 dc 0.3 ac 0
vfd fdg 0 dc 0.6 ac 0

* integrating on Cr with col free, for the noise spectra; the inductor holds
* col at vrst for the operating point only
ibn vdd ibn 1u
xn coln fdn fd_off vcas off on on off off off off ibn vrst vrn vsn vdd 0 column
vfdn fdn 0 dc 0.6 ac 1
lhold coln vhold 1g
vhold vhold 0 0.3

.control
op
let fd_level = v(fdref)
echo fd_level = $&fd_level
alter vfd dc = $&fd_level
alter vfdn dc = $&fd_level
set wr_singlescale
set wr_vecnames

* pixel current against fd, col at vrst
let fd_low = fd_level - 0.16
let fd_high = fd_level + 0.01
dc vfd $&fd_low $&fd_high 0.001
wrdata model_fd.txt i(vcol)

* column current and follower output against col, fd at its reset level
dc vcol 0.2 1.0 0.005
wrdata model_col.txt i(vcol) v(vrg)

* col admittance and col to fd coupling, then fd admittance
alter vcol acmag = 1
ac lin 1 1meg 1meg
wrdata model_col_ac.txt i(vcol) i(vfd)

* col capacitance over the swing, since the junctions on col shrink as it rises
foreach level 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
alter vcol dc = $level
ac lin 1 1meg 1meg
let capacitance = -imag(i(vcol)) / (2 * pi * 1e6)
echo capacitance $level $&capacitance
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
.endc
.end
