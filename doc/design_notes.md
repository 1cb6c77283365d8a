# Design notes

Failures met while the column was designed, each with its cause and fix, and
the attempts at limits that are still missed. Figures name the bench and
corner that made them and come from the schematic unless marked otherwise.

## Reset injection without compensation

The first gmcell had no dummy. A transient of the pixel alone (ideal 5 uA
sink, 0.6 pF on col, tt) moved fd by -27 mV when rst fell in 0.1 ns and by
-11 mV in 50 ns, against a budget of -2.4 to +0.8 mV at 4 us. A dummy of
0.42 by 0.35 um on rst_b over-compensated to +14 mV at 0.1 ns. The dummy is
now a 0.42 by 0.15 um nfet_01v8, which gave -2.3 mV at 0.3 ns and +1.0 mV at
2 ns in the same run. The benches drive rst through an estimated row line,
so the dummy is sized for that edge. The dark Vr at 1 us is 6 mV above vrst
at tt and 26 mV at ss_hot (``column``), about four times that at 4 us.

## Cascode bias of the sink

The first sink used a 1 by 8 um diode for the cascode gate. It ran in strong
inversion, put vcn at 1.0 V and left the units 0.37 V, so the sink's output
resistance at col = 0.25 V was 1.2 MOhm (``headroom``, tt). That showed in
the first exploratory rows as a 1 us gain near 17.7 instead of 21. A 4 by
4 um diode puts the units' drain near 0.12 V.

## Sink output resistance below its budget

The weak-inversion cascode gives 22 MOhm at col = 0.25 V and about 100 MOhm
at 0.7 V at tt (``headroom``), against the 200 MOhm budget of the plan. A
cascode 4 um long and 80 um wide was the best of six sizes tried (L of 1, 2
and 4 um, W of 80 and 160 um) at tt, ss_cold and ff_hot. The column's gain
ratio is still inside its limit at tt (16.2, ``ratio``). A gain-boosted
cascode would need about 0.5 V at the units' drain, which the swing does not
allow.

## Output follower gain over the swing

With the follower 0.35 um long, its gain moved by 1.75 % between inputs of
0.3 and 0.7 V at tt (``headroom``), against 0.5 % in the plan. A length of
0.5 um gives 0.4 % at tt and a VSG of 0.52 V. At ss_cold the gain still moves
by 1.6 % because the source is left with 0.21 V at the top.

## Mcs at the edge of saturation at ss_cold

With a 2 um wide Mrs, the drain of Mcs sat 19 mV below Mcs's Vdsat during
integration at ss_cold (``headroom``). Mrs is 4 um wide, which gives +20 mV.
