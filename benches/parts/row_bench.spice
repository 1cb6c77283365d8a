* discas sequenced column bench: supplies, clock, sequencer, row lines, pixel, loads
* The deck around it gives the start pulses (start_s), the tch bits (t7 to t0)
* and the packet level (pkt, in fC).
vdd vdd 0 {vdd}
ibias vdd ibias 1u
vcas vcas 0 0.25
vrst vrst_s 0 0.3
rvrst vrst_s vrst 200
vfdoff fd_off 0 0.6

* clock and reset behind 100 Ohm
vclk clk_s 0 pulse(0 {vdd} 12.5n 1n 1n 11.5n 25n)
rclk clk_s clk 100
vrstn rstn_s 0 pwl(0 0 30n 0 31n {vdd})
rrstn rstn_s rst_n 100
rstart start_s start 100

xseq clk start rst_n t7 t6 t5 t4 t3 t2 t1 t0 rst_d rstb_d tg_d caprst shr shs az azhold busy vdd 0 sequencer

* row lines, selected pixel at rowpos (far end by default)
.param rowpos=1
xlrst rst_d rst 0 rowline pos={rowpos}
xlrstb rstb_d rst_b 0 rowline pos={rowpos}
xltg tg_d tg 0 rowline pos={rowpos}

xpd fd tg pkt 0 ppd
xcol col fd fd_off vcas rst rst_b shr shs caprst az azhold ibias vrst vr_out vs_out vdd 0 column
xadcr vr_out 0 adcload
xadcs vs_out 0 adcload
