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
so the dummy is sized for that edge. With the first 6 by 1 um Mcs, the dark Vr
at 1 us was 6 mV above vrst at tt and 26 mV at ss_hot (``column``), about four
times that at 4 us. The section on the near end of the row line follows it
further.

## Cascode bias of the sink

The first sink used a 1 by 8 um diode for the cascode gate. It ran in strong
inversion, put vcn at 1.0 V and left the units 0.37 V, so the sink's output
resistance at col = 0.25 V was 1.2 MOhm (``headroom``, tt). That showed in
the first exploratory rows as a 1 us gain near 17.7 instead of 21. A 4 by
4 um diode puts the units' drain near 0.12 V.

## Sink output resistance below its budget

The weak-inversion cascode gives 22 MOhm at col = 0.25 V at tt and 13.8 MOhm
at ss_hot (``headroom``), against the 200 MOhm budget of the plan. The
column's total conductance during integration is 20 to 50 nS at 0.3 V.

- Attempt 1: cascode lengths of 1, 2 and 4 um and widths of 80 and 160 um at
  tt, ss_cold and ff_hot. A cascode 4 by 80 um was best, with 23 to 46 nS at
  0.25 V from the sink alone.
- Attempt 2: the cascode gate diode at widths of 2, 3, 4, 8 and 16 um (4 um
  long), which trades the units' drain voltage against the cascode's. At 4 um
  the worst corner is best (13.8 MOhm). At 2 and 3 um it is near 5 and 11
  MOhm at ss_hot, and at 8 and 16 um the units leave saturation.

- Attempt 3: the pixel current halved to 2.5 uA (ibias 1 uA), which the
  dark-level budget asked for anyway, so that both sink devices run at half
  the current with the same drain voltages. The sink gives 57 MOhm at tt,
  80 MOhm at ss_cold, 30 MOhm at ss_hot and 29 MOhm at ff_hot (``headroom``,
  schematic), about twice the first cut and still a factor of 7 short.

Both devices sit at about 5 Ut of drain voltage when col is at 0.25 V, and
the weak-inversion term exp(-Vds/Ut) then sets each device's output
conductance near 1 to 2 uS at 5 uA. The cascode's gain of about 65 on that
gives some 50 MOhm at best, so the budget is out of reach with vrst at 0.3 V
and the sink working down to 0.25 V. A gain-boosted cascode would need about
0.5 V at the units' drain. The specification's rows that the budget protects
are met with the measured conductance (gain ratio 14.85 at worst, ``ratio``;
nonlinearity 1.19 %, ``linearity``).

## Output follower gain over the swing

With the follower 20 by 0.35 um, its gain moved by 1.75 % between inputs of
0.3 and 0.7 V at tt (``headroom``), against 0.5 % in the plan.

- Attempt 1: a length of 0.5 um gave 0.4 % at tt, but 1.57 % at ss_cold,
  where the 40 um current source was left with 0.21 V at the top of the
  swing.
- Attempt 2: the source doubled to 80 um gave 1.39 % at ss_cold. A 40 by
  0.5 um follower fixed ss_cold (0.23 %) but gave 0.54 % at tt and 0.66 % at
  ff_hot, where the short device runs in deep weak inversion.
- Attempt 3: a 160 by 2 um source with followers from 40 by 0.5 to 120 by
  0.8 um. The 80 by 0.7 um follower gives 0.39 % at ss_cold, 0.22 % at tt,
  0.30 % at ff_hot and 0.09 % at ss_hot, with a VSG of 0.66 V at ss_cold. Its
  length is above the 0.35 um of the plan, which was set only to keep the
  VSG under 0.72 V.

## Gain ratio at ss_cold

The first ratio runs read 13.2 at ss_cold against the lower limit of 13.6
(``ratio``, ss_cold, schematic), with 16.2 at tt. Three effects added up. In
the dark 4 us row fd rose by 0.25 mV during Integrate r with no packet, a
leakage drift that CDS turns into an offset of about -17 mV at the 4 us gain
and that read the 4 us gain 7 % low. The 250 ns row used a 15 mV fd step
against 4 mV at 4 us, so the square law of Mcs read the short gain about 4 %
high. The column's conductance lost about 2 % more at 4 us. Each gain is now
taken against a dark row at the same Tch, which removes the drift and the
transfer gate's own step, and the 250 ns packet is the smallest that still
gives 50 mV of output. The ratio is 14.85 at ss_cold and 15.02 at tt in the
last whole run.

## Transfer-gate step in the dark row

The bench transfer gate was first 0.42 by 0.5 um. Its channel charge left fd
1.9 mV higher after an empty transfer (``column``, tt), against a lit step of
under 10 mV, and pushed the dark Vs below vrst, where the sink compresses. At
0.42 by 0.15 um the dark step is about 0.5 mV.

## Linearity rows short of the swing

The linearity bench picks the rows whose held signal stays under vrst + 0.4 V
and needs the highest of them within 10 % of it. Packets up to 1.2 fC left
only five rows inside at tt, and after Mcs was doubled, packets up to 1.4 fC
reached only 355 mV at ss_hot and 359 mV at ff_hot. The packets now run to
1.2 fC with finer steps near the top, and every corner has seven to ten rows
inside, reaching 369 to 392 mV in the last whole run (schematic).

## Sequencer image for d_cosim

The first compiled sequencer came from Icarus 12, which ngspice's Icarus 13
runtime refused. The Makefile compiles it with the iverilog on PATH, which is
the one ngspice loads.

## Mcs at the edge of saturation at ss_cold

With a 2 um wide Mrs, the drain of Mcs sat 19 mV below Mcs's Vdsat during
integration at ss_cold (``headroom``). Mrs is 4 um wide, which gives +20 mV.

## Dark level at the near end of the row line

With Mcs 6 by 1 um (fd near 41 fF), the dark Vr at 4 us was 114 mV above
vrst at ss_hot with the pixel at the far end of the row line and 176 mV at
the near end (``ratio`` at ss_hot, ``--at rowpos=0.03``), against the
+150 mV budget. The near end sees a faster rst edge, and in a sweep of the
pixel alone the net injection grew by about 1 mV for every doubling of the
edge time, from 0.3 ns to 128 ns, at every corner. A slow, tapered reset edge
does not cure it, because the dummy's charge lands on fd after Mrst is off
whatever the edge.

Attempt 1 doubled Mcs to 12 by 1 um, so fd is near 70 fF. In the same sweep
the net injection moves by 0.12 mV between 0.6 and 1.5 ns edges at ss_hot
(0.2 mV at tt) and lies between -1.4 and +0.3 mV over the corners, which
puts the dark Vr at 4 us inside the budget on the pixel-alone estimate. The
conversion gain drops to about 2.3 uV per electron.

In the whole sign-off run that followed, the dark Vr at 4 us lay between
+22 and +107 mV at the far end and between +44 and +143 mV at the near end
(``ratio``, ``review_dark_level_4us``), every value inside the budget but
all of them high, because the injection was still about 1 mV negative. The
dummy was lengthened from 0.15 to 0.16 um to center the spread. The larger
Mcs also raised the 1 us gain to between 20.5 (ss_hot) and 25.9 (tt) and
lowered the noise estimate to 26 to 32 uV.

## Reset noise against the dark-level window

The noise bench reads the fd noise of the closed reset loop, which the row
keeps when Mrst opens, as 0.31 mV rms at tt (``fd_reset_noise_uv``). At the
4 us gain of about 100 that is 31 mV rms on Vr, and 94 mV at 3 sigma. The
dark Vr already spans -2 to +117 mV over the corners and both ends of the row
line, so no window of -50 to +150 mV holds it. The levers are a lower gain
at 4 us (the 1 us gain of 20 to 26 is twice its limit), a larger fd, or a
reset that is tapered slowly enough to filter its own noise. The case stays
open in signoff/pending.

## Gain at the top of the swing at 4 us

The ``swing`` bench compares the gain of a 4 us row that ends just under
vrst + 0.4 V with that of a row near half the swing. With a 0.1 fC reference
row (a 1.4 mV fd step) the difference was 4.3 % at ff_hot, against 0.6 to
1.1 % at the other corners. The larger rows at ff_hot all read between 104.0
and 104.8, so the difference came from the small reference, where the dark
row's own step (-0.29 mV) is a fifth of the signal. The reference is now
0.12 fC, near half the swing, and the difference is 2.9 % at ff_hot.
