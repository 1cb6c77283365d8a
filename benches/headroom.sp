* discas headroom: operating points of the pixel, sink and off rows
.include $ROOT/cells/gmcell.spice
.include $ROOT/cells/sink.spice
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

* column in reset
iba vdd iba 1u
xa cola fda fd_off vcas on off off off off off off iba vrst vra vsa vdd 0 column
rla vra 0 1meg
rsa vsa 0 1meg

* column integrating from vrst, fd at the reset level
ibb vdd ibb 1u
xb colb fdb fd_off vcas off on off on off off off ibb vrst vrb vsb vdd 0 column
vfdb fdb 0 0.6
vcolb colb 0 0.3
rlb vrb 0 1meg
rsb vsb 0 1meg

* sink alone with its output gates held off the reference, as while integrating,
* at the reference's level through 1 GH; col swept
ibc vdd ibc 1u
xc colc ibc vbpc off on vdd 0 sink
lgc xc.ng ibc 1g
vcolc colc 0 0.3

* 255 unselected rows alone, col swept
xd cold cold_core fd_off vdd 0 colwire
vcold cold_core 0 0.3

* Under signoff's settings every point of a DC sweep is a fresh operating point,
* which the column in reset and the sink alone reach only through gmin stepping
* from a cold start (about 300 iterations a point). These guesses, near their
* levels at every corner, let each point converge directly.
.nodeset v(cola)={vdd-1.1} v(ibc)=0.5

.control
op
let fd = v(fda)
let vov = @m.xa.xpix.xrst.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xa.xpix.xrst.msky130_fd_pr__nfet_01v8_lvt[vth]
let xr = v(xa.xpix.x)
let mrs_r = v(xa.xpix.x) - v(cola) - abs(@m.xa.xpix.xrs.msky130_fd_pr__pfet_01v8[vdsat])
echo fd_reset = $&fd
set fdv = $&fd
set xrv = $&xr
echo mrst_overdrive = $&vov
echo mrs_margin_reset = $&mrs_r

alter vfdb dc = $fdv
op
let xi = v(xb.xpix.x)
let xstep = 1000 * (xi - $xrv)
let mcs_i = v(vdd) - xi - abs(@m.xb.xpix.xcs.msky130_fd_pr__pfet_01v8[vdsat])
let mrs_i = xi - v(colb) - abs(@m.xb.xpix.xrs.msky130_fd_pr__pfet_01v8[vdsat])
let icol = 1e9 * i(vcolb)
echo x_step_mv = $&xstep
echo mcs_margin_integrate = $&mcs_i
echo mrs_margin_integrate = $&mrs_i
echo col_current_na = $&icol

* vcas window: Mrs saturated in Reset, Mcs saturated while integrating
save all @m.xa.xpix.xrs.msky130_fd_pr__pfet_01v8[vdsat] @m.xb.xpix.xcs.msky130_fd_pr__pfet_01v8[vdsat]
dc vcas -1.0 1.2 0.02
let mrs_w = v(xa.xpix.x) - v(cola) - abs(@m.xa.xpix.xrs.msky130_fd_pr__pfet_01v8[vdsat])
let mcs_w = v(vdd) - v(xb.xpix.x) - abs(@m.xb.xpix.xcs.msky130_fd_pr__pfet_01v8[vdsat])
meas dc vcas_min when mrs_w=0 rise=1
meas dc vcas_max when mcs_w=0 fall=1

* Column conductance at 0.3 V and 0.7 V. col is swept only where a figure reads
* it, over the two neighbours that deriv takes.
dc vcolb 0.29 0.31 0.01
let gcol = deriv(i(vcolb))
meas dc gcol_low find gcol at=0.3
let gl = 1e9 * gcol_low
echo column_ns_0p3 = $&gl
dc vcolb 0.69 0.71 0.01
let gcol = deriv(i(vcolb))
meas dc gcol_high find gcol at=0.7
let gh = 1e9 * gcol_high
echo column_ns_0p7 = $&gh

* sink: conductance at 0.25 V, current at 0.3 V and at the fd level
dc vcolc 0.24 0.3 0.01
let isink = -i(vcolc)
let gout = deriv(isink)
meas dc g_sink find gout at=0.25
meas dc i_rst find isink at=0.3
let ro = 1e-6 / g_sink
echo sink_ro_mohm = $&ro
set sink_plot = $curplot
let fd_low = floor(100 * $fdv) / 100
let fd_high = fd_low + 0.01
dc vcolc $&fd_low $&fd_high 0.01
let isink = -i(vcolc)
meas dc i_fd find isink at=$fdv
let di = 1e9 * (i_fd - {$sink_plot}.i_rst)
echo sink_di_na = $&di

* unselected rows
dc vcold 0.25 1.2 0.01
let ioff = -i(vcold)
let goff = deriv(ioff)
let gmax = 1e9 * maximum(abs(goff))
meas dc io_fd find ioff at=$fdv
meas dc io_rst find ioff at=0.3
let dio = 1e9 * (io_fd - io_rst)
echo offrows_ns = $&gmax
echo offrows_di_na = $&dio

.endc
.end
