* discas pixel transconductor
.subckt gmcell col fd rs rst rst_b vdd vss rows=1
* rows > 1 stands for that many unselected rows in parallel. Each kit device takes
* m itself, since ngspice 45 does not pass m on an X instance down to kit
* subcircuits, and mult scales the kit's mismatch to that of independent rows.

* transconductor, W/L of 12 for gm/ID near 16 at 2.5 uA (39 uS at tt, within 1 % of
* a 12 by 1 um device). 3 um2 of gate keeps fd near 17 fF for 9 uV/e-, since the
* Zero, not fd, now holds the dark level
xcs x fd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={rows} mult={rows}
* row-select cascode, 0.5 um long for off-row leakage and drain conductance. Its
* drain is most of what an unselected row adds to col (1.3 of 2.1 fF at 4 um wide),
* so it is 1.5 um wide, which leaves Mcs 80 mV of saturation at ss_cold. At 1 um it
* limits the pixel's current so that a 250 ns row cannot reach the swing at ss_cold
xrs col rs x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={rows} mult={rows}
* reset, nfet_01v8_lvt for 0.1 V of overdrive at fast pfet with slow nfet,
* 1.98 V and 85 C (0.084 V with nfet_01v8). 0.6 um wide as before, which keeps
* the reset loop's margin and start-up, and 0.5 um long for off-row leakage and
* drain conductance
xrst col rst fd vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={rows} mult={rows}
* injection dummy on rst_b with both ends on fd, same device as Mrst. On the small
* fd more of Mrst's charge leaves through col, so the dummy is the smallest the kit
* allows: fd's frozen step is -3.3 to +1.1 mV over the corners (+7 mV at tt with 0.24 um)
xdm fd rst_b fd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={rows} mult={rows}
.ends gmcell
