* Row sequencer in d_cosim driving sky130_fd_sc_hd buffers, one row

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 tch=8

* ngspice folds the case of this path and resolves it against the folder it
* was started in, so the deck runs from the project root.
.param sequencer_vvp="build/rtl/row_sequencer_cosim.vvp"

vdd vdd 0 {vdd}

* Clock, reset and start
vclk clk_source 0 pulse(0 {vdd} 12.5n 1n 1n 11.5n 25n)
rclk clk_source clk_pad 100
xclk clk_pad 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

vrst_n rst_n_source 0 pwl(0 0 30n 0 31n {vdd})
rrst_n rst_n_source rst_n_pad 100
xrst_n rst_n_pad 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

vstart start_source 0 pwl(0 0 50n 0 51n {vdd} 75n {vdd} 76n 0)
rstart start_source start_pad 100
xstart start_pad 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* Charging period count
vtch7 tch7 0 {vdd*(floor(tch/128)-2*floor(tch/256))}
vtch6 tch6 0 {vdd*(floor(tch/64)-2*floor(tch/128))}
vtch5 tch5 0 {vdd*(floor(tch/32)-2*floor(tch/64))}
vtch4 tch4 0 {vdd*(floor(tch/16)-2*floor(tch/32))}
vtch3 tch3 0 {vdd*(floor(tch/8)-2*floor(tch/16))}
vtch2 tch2 0 {vdd*(floor(tch/4)-2*floor(tch/8))}
vtch1 tch1 0 {vdd*(floor(tch/2)-2*floor(tch/4))}
vtch0 tch0 0 {vdd*(tch-2*floor(tch/2))}

* Analog to digital
* One threshold at vdd/2 to avoid an unknown level between in_low and in_high,
* because Verilog takes both 0 to x and x to 1 as a rising edge.
aadc [tch7 tch6 tch5 tch4 tch3 tch2 tch1 tch0 start rst_n clk]
+ [tch7_d tch6_d tch5_d tch4_d tch3_d tch2_d tch1_d tch0_d start_d rst_n_d clk_d] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* Sequencer
asequencer [tch7_d tch6_d tch5_d tch4_d tch3_d tch2_d tch1_d tch0_d start_d rst_n_d clk_d]
+ [azhold_d az_d busy_d shs_d shr_d caprst_d tg_d rst_d] null row_sequencer
.model row_sequencer d_cosim(simulation="ivlng" sim_args=[{sequencer_vvp}] delay=1n)

* Digital to analog
adac [azhold_d az_d busy_d shs_d shr_d caprst_d tg_d rst_d]
+ [azhold_in az_in busy_in shs_in shr_in caprst_in tg_in rst_in] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* Output buffers and loads
xrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xtg tg_in 0 0 vdd vdd tg sky130_fd_sc_hd__buf_2
xcaprst caprst_in 0 0 vdd vdd caprst sky130_fd_sc_hd__buf_2
xshr shr_in 0 0 vdd vdd shr sky130_fd_sc_hd__buf_2
xshs shs_in 0 0 vdd vdd shs sky130_fd_sc_hd__buf_2
xaz az_in 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xazhold azhold_in 0 0 vdd vdd azhold sky130_fd_sc_hd__buf_2
xbusy busy_in 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
crst rst 0 20f
ctg tg 0 20f
ccaprst caprst 0 20f
cshr shr 0 20f
cshs shs 0 20f
caz az 0 20f
cazhold azhold 0 20f
cbusy busy 0 20f

.control
set num_threads=1
save rst tg caprst shr shs az azhold busy
tran 0.1n 2.5u

* Pulse widths and the open clocks around az
* Every result starts at -1 because a failed meas leaves its vector as it was.
* The caprst counts start at 100 ns to skip its rising edge out of reset.
let width_rst = -1
let width_tg = -1
let width_shr = -1
let width_shs = -1
let width_caprst_r = -1
let width_caprst_s = -1
let width_integrate_r = -1
let width_integrate_s = -1
let width_busy = -1
let width_az = -1
let width_azhold = -1
let gap_rst_az = -1
let gap_az_caprst = -1
meas tran width_rst trig v(rst) val=0.9 rise=1 targ v(rst) val=0.9 fall=1
meas tran width_tg trig v(tg) val=0.9 rise=1 targ v(tg) val=0.9 fall=1
meas tran width_shr trig v(shr) val=0.9 rise=1 targ v(shr) val=0.9 fall=1
meas tran width_shs trig v(shs) val=0.9 rise=1 targ v(shs) val=0.9 fall=1
meas tran width_caprst_r trig v(caprst) val=0.9 td=100n rise=1 targ v(caprst) val=0.9 td=100n fall=1
meas tran width_caprst_s trig v(caprst) val=0.9 td=100n rise=2 targ v(caprst) val=0.9 td=100n fall=2
meas tran width_integrate_r trig v(caprst) val=0.9 td=100n fall=1 targ v(shr) val=0.9 fall=1
meas tran width_integrate_s trig v(caprst) val=0.9 td=100n fall=2 targ v(shs) val=0.9 fall=1
meas tran width_busy trig v(busy) val=0.9 rise=1 targ v(busy) val=0.9 fall=1
meas tran width_az trig v(az) val=0.9 rise=1 targ v(az) val=0.9 fall=1
meas tran width_azhold trig v(azhold) val=0.9 rise=1 targ v(azhold) val=0.9 fall=1
meas tran gap_rst_az trig v(rst) val=0.9 fall=1 targ v(az) val=0.9 rise=1
meas tran gap_az_caprst trig v(az) val=0.9 fall=1 targ v(caprst) val=0.9 td=100n rise=1

* Report in ns
let failed = 0
foreach name width_rst width_tg width_shr width_shs width_caprst_r width_caprst_s width_integrate_r width_integrate_s width_az width_azhold width_busy gap_rst_az gap_az_caprst
  let span = $name
  if span < 0
    echo "$name measure failed"
    let failed = failed + 1
  else
    let span_ns = span*1e9
    echo "$name = $&span_ns"
  end
end
if failed > 0
  quit 1
end
quit 0
.endc

.end
