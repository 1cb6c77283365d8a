* discas bench parts: photodiode, row lines, ADC load
* Bench pinned photodiode behind a real nfet transfer gate on fd. Between
* transfers a follower holds pd at the fd level through 1 MOhm, so an empty
* packet shares no charge; a depleted pinned diode has none to share. The
* packet (level of pkt in fC per volt) leaves pd while tg is high.
.subckt ppd fd tg pkt vss
xtg fd tg pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
epin hold vss fd vss 1
rpin hold pd 1meg
bpkt pd vss i = v(pkt) * 1e-15 / 300e-9 * 0.5 * (1 + tanh((v(tg) - 0.9) / 0.05))
.ends ppd

* Row line of 256 pixels at 10 um: about 1 kOhm and 1 pF with the gate loads,
* in eight sections. The selected pixel sits at the near or the far end.
.subckt rowline in near far vss
r1 in near 125
c1 near vss 125f
r2 near n2 125
c2 n2 vss 125f
r3 n2 n3 125
c3 n3 vss 125f
r4 n3 n4 125
c4 n4 vss 125f
r5 n4 n5 125
c5 n5 vss 125f
r6 n5 n6 125
c6 n6 vss 125f
r7 n6 n7 125
c7 n7 vss 125f
r8 n7 far 125
c8 far vss 125f
.ends rowline

* ADC input: 1 kOhm into 2 pF
.subckt adcload in vss
radc in sample 1k
cadc sample vss 2p
.ends adcload
