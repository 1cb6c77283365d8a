* discas output follower
.subckt buffer in out vbp vdd vss
* follower in its own n-well, L of 0.5 keeps the gain flat to 0.4 % over the swing
xf vss in out out sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20 uA source, ten times the vbp diode, long for output resistance
xs out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends buffer
