* discas output follower alone: input swept into the ADC load
.include $ROOT/cells/sink.spice
.include $ROOT/cells/buffer.spice

vdd vdd 0 {vdd}
ibias vdd ibias 1u
xsink col ibias vbp 0 0 vdd 0 sink
vcol col 0 0.3

xbuf in out vbp vdd 0 buffer
vin in 0 0.3
radc out adc 1k
cadc adc 0 2p

.control
op
let vsg = v(out) - v(in)
echo buffer_vsg = $&vsg

dc vin 0.25 0.75 0.005
let gain = deriv(v(out))
meas dc g_low find gain at=0.3
meas dc g_high find gain at=0.7
meas dc out_top find v(out) at=0.75
meas dc vdd_top find v(vdd) at=0.75
let gdiff = 100 * abs(g_high - g_low) / g_low
let vsd = vdd_top - out_top
echo buffer_gain = $&g_low
echo buffer_gain_change_pct = $&gdiff
echo buffer_source_vsd_top = $&vsd
.endc
.end
