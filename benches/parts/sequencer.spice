* discas row sequencer in d_cosim, with kit-cell drivers on the switch lines
* clk, start, rst_n and the tch bits are analog levels from the bench. rst and
* rst_b drive row lines, tg the bench transfer gate, and shr, shs and caprst
* the column's sample-and-hold bank, az and azhold the sink's Zero switches.
.subckt sequencer clk start rst_n t7 t6 t5 t4 t3 t2 t1 t0 rst rst_b tg caprst shr shs az azhold busy vdd vss
* The inputs go straight into the bridge. A kit buffer on the 40 MHz clock
* costs tens of time points at every edge and about half the run time, and no
* figure depends on the input edges.
aadc [t7 t6 t5 t4 t3 t2 t1 t0 start rst_n clk]
+ [t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d start_d rst_n_d clk_d] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

aseq [t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d start_d rst_n_d clk_d]
+ [azhold_d az_d busy_d shs_d shr_d caprst_d tg_d rst_d] null rowseq
.model rowseq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/row_sequencer_cosim.vvp"] delay=1n)

adac [azhold_d az_d busy_d shs_d shr_d caprst_d tg_d rst_d]
+ [azhold_a az_a busy shs_a shr_a caprst_a tg_a rst_a] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* row drivers for about 1 pF of row line each
* rst and rst_b use the smallest cells, so that their edges of some 10 ns are
* set by the driver and every pixel on the row line gets the same injection
xdrst rst_a vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
xdrstb rst_a vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xdtg tg_a vss vss vdd vdd tg sky130_fd_sc_hd__buf_4

* column drivers
xdcap caprst_a vss vss vdd vdd caprst sky130_fd_sc_hd__buf_2
xdshr shr_a vss vss vdd vdd shr sky130_fd_sc_hd__buf_2
xdshs shs_a vss vss vdd vdd shs sky130_fd_sc_hd__buf_2
xdaz az_a vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xdazh azhold_a vss vss vdd vdd azhold sky130_fd_sc_hd__buf_2
.ends sequencer
