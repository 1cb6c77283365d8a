* discas pixel transconductor
.subckt gmcell col fd rs rst rst_b vdd vss
* transconductor, 6 um2 gate for flicker and fd capacitance, gm/ID near 10 at 5 uA
xcs x fd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* row-select cascode, long for off-row leakage and drain conductance
xrs col rs x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset, lvt to keep 0.1 V overdrive with fd near 1 V at ff_hot
xrst col rst fd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injection dummy on rst_b, about half the reset channel charge with both ends on fd
xdm fd rst_b fd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gmcell
