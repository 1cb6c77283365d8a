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

* Row line of 256 pixels at 10 um: about 1 kOhm and 1 pF with the gate loads.
* The selected pixel taps it at pos (0.03 near the driver, 1 at the far end);
* four sections lie before the tap and four after it.
.subckt rowline in tap vss pos=1
r1 in n1 {250*pos}
c1 n1 vss {250f*pos}
r2 n1 n2 {250*pos}
c2 n2 vss {250f*pos}
r3 n2 n3 {250*pos}
c3 n3 vss {250f*pos}
r4 n3 tap {250*pos}
c4 tap vss {250f*pos}
r5 tap n5 {250*(1.001-pos)}
c5 n5 vss {250f*(1.001-pos)}
r6 n5 n6 {250*(1.001-pos)}
c6 n6 vss {250f*(1.001-pos)}
r7 n6 n7 {250*(1.001-pos)}
c7 n7 vss {250f*(1.001-pos)}
r8 n7 end {250*(1.001-pos)}
c8 end vss {250f*(1.001-pos)}
.ends rowline

* ADC input: 1 kOhm into 2 pF
.subckt adcload in vss
radc in sample 1k
cadc sample vss 2p
.ends adcload
