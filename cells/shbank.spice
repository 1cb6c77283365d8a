* discas sample-and-hold bank
.subckt shbank col vrst shr shs caprst cr cs vdd vss
* complementary gates
xir_n shr_b shr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xir_p shr_b shr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis_n shs_b shs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis_p shs_b shs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xic_n caprst_b caprst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic_p caprst_b caprst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample switches, small for low injection since their resistance only delays the ramp
xsr_n col shr cr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_p col shr_b cr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss_n col shs cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss_p col shs_b cs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp to vrst, about 1 kOhm at 0.3 V so the clamp settles in a few ns
xcl_n col caprst vrst vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl_p col caprst_b vrst vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset-level capacitor, four 0.5 pF units
xcr1 cr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcr2 cr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcr3 cr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcr4 cr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* signal-level capacitor, four 0.5 pF units
xcs1 cs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcs2 cs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcs3 cs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcs4 cs vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends shbank
