* discas pixel transconductor
.subckt gmcell col fd rs rst rst_b vdd vss
* transconductor, 0.21 uA/um at 2.5 uA puts gm/ID near 16 at tt (pfet_01v8, L = 1 table).
* 12 um2 of gate gives fd near 57 fF, which halves the reset injection and its
* spread between the near and far ends of the row line
xcs x fd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* row-select cascode, 0.5 um long for off-row leakage and drain conductance,
* 4 um wide so that Mcs stays saturated at ss_cold with vcas = 0.25 V
xrs col rs x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset, nfet_01v8_lvt for 0.1 V of overdrive at fast pfet with slow nfet,
* 1.98 V and 85 C (0.084 V with nfet_01v8). 0.6 um wide as before, which keeps
* the reset loop's margin and start-up, and 0.5 um long for off-row leakage and
* drain conductance
xrst col rst fd vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
* injection dummy on rst_b with both ends on fd, same device as Mrst, 0.24 um
* long to centre fd's frozen step over the corners (-0.7 to +0.5 mV)
xdm fd rst_b fd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gmcell
