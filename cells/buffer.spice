* discas output follower
.subckt buffer in out vbp vdd vss
* follower in its own n-well, long enough that its gain moves by less than 0.5 % over the swing
* and wide so that the gain stays flat at slow pfet, cold and 1.62 V, where the higher threshold
* leaves the current source little headroom
xf vss in out out sky130_fd_pr__pfet_01v8_lvt w=160 l=0.7 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 20 uA source, twenty times the vbp diode, wide so that 0.23 V across it at ss_cold still saturates it
xs out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
.ends buffer
