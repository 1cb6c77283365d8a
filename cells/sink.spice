* discas column current sink and bias
.subckt sink col ibias vbp az azhold vdd vss
* reference: two 0.5 uA units, low-voltage cascode, gate taken from the cascode drain
xr1 nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr2 nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* its cascode at the output cascode's current density and length, so that both
* sets of units see the same drain voltage
xrc ibias vcn nr1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output: five 0.5 uA units, 31 nA/um for gm/ID near 24 at tt (nfet_01v8, L = 2.5),
* 40 um2 each for 1.9 % current matching
xo1 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo5 no ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cascode in weak inversion, which leaves the units about 0.19 V. Its source is
* the Zero loop's second pole. At 80 by 4 um it carried 1.2 pF and left 32 degrees
* of margin, and at 40 by 2 um 59 degrees, while 40 by 1 um gives 64 degrees.
xoc col vcn no vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos bias branch, ibias into the vbp diode, long for the buffers' output resistance
xp1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* diode at 1 uA, so the buffers get twenty times ibias and the cascode branch twice
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate branch, 2 uA into a diode that puts the units' drains near 0.19 V,
* where their gate-drain coupling is under half that at 0.11 V, so the held gates
* follow col less
xcp vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Zero: az ties col to the output gates, and azhold takes them off the reference
* from the Gap after Reset until Hold, so they hold the level that balances the pixel
xiaz_n az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiaz_p az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xih_n azhold_b azhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xih_p azhold_b azhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaz col az ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy takes back the channel charge that az leaves on the gates
xazd ng az_b ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref ibias azhold_b ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Full-size dummy on the gates, opposite in phase. When xref closes in Hold it takes
* its channel and overlap charge from the gates and ibias, which end up joined, and
* this gives all of it back at the same edge. On ibias instead, its charge at the Gap
* after Reset reached the Zero and raised both held levels by 0.2 mV at 1 us.
xrefd ng azhold ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pedestal: a mirror of the reference units takes 60 nA from col in the Zero only, so
* the held sink carries that much less than the pixel through both windows and the
* dark levels sit some 80 mV above vrst at 4 us, clear of the sink's knee. It cancels
* in Vs - Vr.
xped np ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=2.5 ad=0.551 as=0.551 pd=4.38 ps=4.38
xpeds col az np vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sink
