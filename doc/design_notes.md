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
4 um diode puts the units' drain near 0.12 V. On the smaller fd the diode
became 1.5 by 4 um, which puts them near 0.19 V (The 4 us gain bought back).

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
- Attempt 4, after the crossed corners: the 80 um follower read 1.02 % at
  slow pfet with fast nfet, -20 C and 1.62 V (see Crossed corners). At
  160 by 0.7 um it reads 0.28 % there, and 0.016 % at ss_cold, 0.33 % at
  tt, 0.24 % at ss_hot and 0.40 % at ff_hot (``headroom``, schematic
  follower). The core grew by 18.6 um to 367.3 um, and the extraction
  adds 167 fF on cr and cs each where it added 145 fF.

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
integration at ss_cold (``headroom``). Mrs was made 4 um wide, which gave
+20 mV with the 12 by 1 um Mcs of that pixel. With the 6 by 0.5 um Mcs, Mrs
is 1 um wide (The 255 unselected rows).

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

## Coupling between Cr and Cs in the drawn core

The first layout of colcore ran the cr and cs buses on met4 along the two
long edges of the strip, 0.6 um from the top plates of the capacitor units,
with bare 1.2 um gaps between neighbouring units. Magic's extraction of that
layout (the pex check of the colcore configuration) gave 13.4 fF from cr to
cs. Each bus passed four plates of the other net, and four of the gaps in
R S S R R S S R separate an R plate from an S plate. A variant without the
gap coupling left about 10 fF from the buses alone. While Cs charges, the
held Cr follows it through that coupling, so the CDS gain loses about 0.7 %
and the two samples are no longer independent.

We now tie a met4 strip to the bottom-plate met3 with via3 in every gap
between units and beside each bus, between the bus and the plates, and move
the buses out over the supply rails. The extraction no longer shows any
coupling from cr to cs. cr has 145.4 fF of wiring to vss and cs has 141.9 fF
to vss plus 3.1 fF to vdd, so the two capacitors carry the same parasitic
within 0.4 fF. The shields add about 25 fF to each capacitor, which costs
1.2 % of gain against the 0.7 % that the coupling cost, but keeps the
samples apart.

## CI time of the sequenced benches

The first cut drove the sequencer's adc bridge from the 40 MHz clock through
a kit buffer and ran every sequenced bench with a 0.5 ns maximum step. The
CPU times at tt below come from ``signoff sim`` on one core, schematic, with
the pixel at 2.5 uA, and include signoff's own work.

| Bench | Before | After |
|---|---|---|
| column | 54 s | 12 s |
| ratio | 509 s, three runs | 35 s, one run |
| linearity | 314 s | 55 s |
| swing | 415 s | 81 s |
| skew (new) | | 19 s |

Each clock edge through the buffer cost about 30 time points, however quiet
the column was. With the clock going from its 100 Ohm source straight into
the bridge, the maximum step sets the cost instead, since 0.5 ns means 50
points a clock period. On the same netlist run outside signoff, the column
bench took 21 s at 0.5 ns, 12 s at 1 ns and 9 s at 5 ns. The gain moved by
2e-4 at 1 ns and 5e-4 at 5 ns against the 0.5 ns run, where 0.5 ns itself
moves by 1e-4 against 0.2 ns, so the sequenced benches step at most 1 ns. A
clock made inside the sequencer by a digital oscillator (d_osc) took 5 s, but
read the gain 5e-4 low at every step we tried, so the clock stays an analog
source with 1 ns edges. The buffers on start, rst_n and busy went as well,
since no figure depends on those edges.

Rows and lengths that no figure needs were cut. Linearity has nine rows
instead of twelve, and rows follow each other after about 0.35 us of Hold
(3.5 us apart at 1 us, 9.5 us at 4 us). The ratio bench ran three times a corner
while the dark-level row read it at rowpos 0.03 and 1. That row now reads
the dark bench, so ratio runs once.

The whole ``make test`` of the version with the drawn core (pytest, then
``signoff run`` of both configurations with the core extracted and two
planted faults) took 24.6 minutes on 8 cores and 148 CPU-minutes: 35 s for
the core's own configuration and 23 minutes for the whole column, of which
the planted buffer fault's four headroom runs take about 5 minutes.

The model, logic and flow benches added little. The model bench takes about
50 s a corner (block decks of a few seconds each and 30 us of sequenced
rows), the logic bench a few seconds and the flow 72 to 156 s on two
threads. The specification check of the whole column then took 720 s on
8 cores in one ``make signoff`` (18 s for the core's configuration), with
the headroom runs at the slow corners now the longest single runs. The
planted faults rerun only their rows: four column runs for the wire-load
fault, one logic run and four headroom runs for the follower's body.

With the Zero the whole column grew past the 30 minutes that the
specification aims at. In one ``make signoff`` on 8 cores (the run the README
quotes) the core's configuration took 60 s, the whole column's specification
check 2423 s and its five faults 81 s. The runs added up to about 310
minutes, of which: dark 70 (eight runs of a command that now measures its
own reserves, with 31 openings of Mrst and eight 4 us rows each), headroom 37,
darkmc 36 and column 36 (30 mismatch samples each, which their rows require),
startup 30, linearity 30 (13 rows where there were 9, so that the rows are
even over the swing), swing 21, model 20 and ratio 18. The follower's fault
now reruns the follower bench, 5 s in all, where it reran headroom for some
13 minutes. The startup bench then took steps of up to 1 ns instead of 0.2 ns
(its figure moved by under a ns, see the README), and the headroom bench's
col sweeps steps of 10 mV instead of 5 mV, which together should save about
35 of the 310 minutes. What is left is mostly the sequenced 4 us rows of the
dark, darkmc, swing and ratio benches and the 30 samples of column and
darkmc. The clean-clone ``.ci/run`` of commit aeb521f then took 51 minutes on
8 cores: pytest 145 s, the core's configuration 71 s, and the whole column
2756 s and 303 CPU-minutes (specification check 2596 s, faults 158 s).
Three levers remain: fewer rows in the dark bench (its gate row and
its two fd rows each run a whole 4 us row), a shorter warm-up of the
sequenced decks, and running pytest beside the sign-off.

## Held outputs after a large row

In the first whole run with the core extracted, ``linearity`` failed at tt
and ff_hot because vr_out still moved by 0.26 mV in the last 200 ns of a row
whose held Vs ended 390 to 480 mV above vrst. When Hold clamps col back from
that level to vrst, the step couples through the gate of the wide sink
cascode into vcn, and through the cascode-bias mirror into vbp, which biases
both followers. vbp sits on a 1 uA diode with the followers' large current
sources on it, so it takes some 300 ns to recover, and the held Vr moves by
about 0.3 mV meanwhile. The rows of ``linearity`` are now 3.8 us apart (about
0.65 us of Hold), and rows past the swing, which no figure reads, are no
longer held to settled levels. The short warm-up row of ``dark`` and
``darkmc`` is not held to them either. A decoupling capacitor on vbp in the
core would shorten the recovery, and is left for a later layout.

## DC sweeps in the headroom bench

Under signoff's ngspice settings (``ngbehavior=hsa``) every point of a DC
sweep in ``headroom`` takes about 170 Newton iterations instead of 5. We
traced it to colcore (the sink and the sample-and-hold bank); the figures
agree either way. The bench takes 75 to 95 s a corner, nearly all of it in
its sweeps, against 2 s under ngspice's defaults. The vcas sweep therefore
takes 20 mV steps (about 8 s), which moves the window edges by less than
0.2 mV against 2 mV steps. The sweep runs from -1 V to 1.2 V because the low
edge lies below 0 V at three corners.

## Packets after the current retarget

With the pixel at 2.5 uA the first cut's packets fell short at tt
(schematic). The linearity rows reached only 345 mV of the 0.4 V swing, the
largest swing row ended 276 mV above vrst, and the 250 ns ratio row gave
45.8 mV of CDS output against the 50 mV it needs. The ratio post now checks
that output and that the 4 us row stays inside the swing.

The gain also rises with the signal now. At 1 us the fd step for 0.4 V grew
from about 15 mV to 21 mV, and the square law of Mcs lifts the gain from
15.3 at 0.4 fC to 17.0 at the top row inside the swing at tt
(``linearity``), so the packets were chosen from runs at each corner rather
than scaled by the gain. Each bench keeps a row in its window with the dark
level moved by at least 30 mV either way.

| Bench | Packets (fC) |
|---|---|
| linearity | 0, 0.4, 0.8, 1.05, then 1.17 to 1.67 in steps of about 9 % |
| swing | 0, 0.2 (half swing), 0.285, 0.315, 0.348, 0.385 |
| ratio | 1.05 at 250 ns, 0.25 at 4 us, each after an empty row |

The same square law reads the 250 ns gain high as its packet grows. At
1.2 fC the ratio was 1.5 to 1.7 % lower than at 1.05 fC (ff_hot, ss_hot), so the
250 ns packet is the smallest that keeps 50 mV with some room at ss_hot.

## Repeated time point in a sequenced run

One ratio run at tt (rowpos 0.03, before the changes above) stopped with
"time not increasing": ngspice wrote three points at 16.5385 us that agree to
ten digits, at the end of a clock rise. We did not find the cause. The
reader rejects such a file, as it should. It has not come back in the runs
since the clock goes straight into the bridge, but a sequenced run can still
fail this way.

## Dark level at 4 us with its reserves

The held dark Vr and Vs at Tch = 4 us must stay between -50 and +150 mV of
vrst at every corner and at both ends of the row line, with 3 sigma of the
reset noise and the injection mismatch on fd added at that corner's gain.
Two benches hold it. ``dark`` runs a short row at Tch = 100 ns, then a
nominal dark and lit row at 4 us, then the same pair with fd moved up and
down by a fixed 0.09 fC, put on fd by a 25 ns current pulse in the Gap after
Reset. Its post checks that the shift covers 3 sigma and scales the shifted
levels back to exactly 3 sigma. ``darkmc`` runs one dark row at 4 us under 30
mismatch samples at tt. All figures below are schematic.

| Term on fd | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| Reset noise (uV rms) | 316 | 281 | 349 | 351 | ``noise``, ``fd_reset_noise_uv`` |
| Mismatch (uV rms) | 364 | 364 | 364 | 364 | ``darkmc`` at tt |
| fd capacitance (fF) | 57.4 | 62.0 | 55.4 | 54.7 | ``noise``, ``cfd_ff`` |
| Gain at 4 us | 59.3 | 60.5 | 47.0 | 57.3 | ``dark``, ``gain_4us`` |

The 30 ``darkmc`` samples give a dark Vr of 75.9 mV mean and 21.6 mV sigma
(Vs 71.5 and 21.5 mV), so 3 sigma about the mean lies between 11 and 141 mV.
Across the samples Vr follows the fd step over the reset opening at -60
times, with 0.36 mV sigma on fd, and is not correlated with the fd reset
level. We started from the first cut's pair at 2.5 uA, which gave a dark
Vr/Vs at the far end of 20/16 mV at tt, 45/38 at ss_cold, 47/49 at ss_hot and
-7/-25 at ff_hot (``darkmc`` without mismatch).

### Attempt 1: nfet_01v8 pair

Mrst became a 0.6 by 0.5 um nfet_01v8. With the old 0.42 by 0.16 um dummy
the dark Vr at tt jumped to +198 mV. A 0.30 um dummy gave -36 mV, and at
0.50 um the output had not settled by the end of the row. At 0.25 um the
dark row read as follows (``darkmc``, Vr/Vs in mV).

| Corner | Far end | Near end |
|---|---|---|
| tt | 36/32 | 54/39 |
| ss_cold | 52/44 | 87/72 |
| ss_hot | 35/38 | 44/40 |
| ff_hot | 14/-4 | 21/-8 |

The mean alone spans -8 to +87 mV, and ss_cold moves by 35 mV between the
two ends of the row line, because the kit buf_4 and inv_4 row drivers give
an edge of about a nanosecond near the driver and several at the far end.
With about 60 mV of reserve on each side the whole spread is near 220 mV.

### Attempt 2: small row drivers

The row drivers for rst and rst_b became buf_1 and inv_1, so that the edge
is set by the driver and not by the row line. At ss_cold rst now falls in
about 10 ns, and fd keeps moving for some 40 ns while rst_b rises. At ss_cold with the 0.25 um dummy the two ends then
read -46/-60 and -50/-57 mV, 4 mV apart instead of 35. The slower edge moved
every level down by about 50 to 100 mV, so the dummy was shortened. At
0.19 um the far end read 96/91 (tt), 67/59 (ss_cold), 97/100 (ss_hot) and
87/69 mV (ff_hot), a spread of 40 mV, and each 5 nm of dummy length moves
the levels by about 9 mV. The dummy is now 0.205 um long. The ``dark`` bench
then gave the following (mV, worst of Vr and Vs at 3 sigma, worse end named).

| Corner | Nominal Vr, near/far | Highest | Lowest | Lit gain change |
|---|---|---|---|---|
| tt | 77/64 | 165.7 (near) | -23.7 (far) | -3.8 % |
| ss_cold | 40/36 | 126.0 (near) | -55.9 (near) | -4.0 % |
| ss_hot | 75/71 | 148.2 (near) | 1.8 (far) | -3.7 % |
| ff_hot | 61/51 | 150.1 (near) | -30.1 (far) | -5.7 % |

The whole spread runs from -55.9 to +165.7 mV, 222 mV against the 200 mV of
the window. Centring it (a dummy near 0.209 um) would leave both tt and
ss_cold about 11 mV outside. The lit gain drops by 5.7 % at ff_hot when fd is
3 sigma high, most likely because the held levels then sit below vrst,
where the sink compresses. Start-up, loop and headroom rows hold at every corner with this
pixel (``startup`` 332 ns at worst, ``loop`` 83.9 deg at worst,
``review_reset_overdrive`` 0.19 V at ff_hot), and the 1 us gain is 11.9 at
ss_hot and 15.2 to 15.6 elsewhere (``column``).

Six mismatch samples with the attempt 1 drivers and dummy gave a dark Vr
sigma of 27.6 mV, against 21.6 mV for the 30 samples above, so the slow
kit drivers do not cause the mismatch.

### Attempt 3: capacitance on fd

A 3 by 3 um cap_mim_m3_1 from fd to vss raised fd to 77 fF at tt (``noise``
on a copy of the pixel). The reset noise fell only to 286 uV at tt and
320 uV at ff_hot, and six mismatch samples of the dark row gave 17.8 mV of
sigma against 16.0 mV for the same seeds without the capacitor. The
conversion gain fell from 2.79 to 2.07 uV per electron and the 4 us noise
rose from 11.7 to 15.7 electrons. Since the mismatch did not shrink with fd
as channel charge would, the capacitor buys little of the window for a
quarter of the conversion gain, and it is not used.

### Attempt 4: a dummy without a threshold

A run of ``darkmc`` at tt with a 5 mV offset in series with the gate of one
device at a time (schematic, no mismatch) gave the sensitivity of the dark Vr
to each threshold: 0.50 mV per mV for Mrst, -0.59 for the dummy, 0.09 for
Mcs and 0.02 for Mrs. The kit scales the Pelgrom term of nfet_01v8 (3.356
mV um) by a small-geometry factor, (0.064/l + 0.992)(0.245/w + 0.965)(0.056/wl
+ 0.999) with w and l in um, which is 1.8 for Mrst and 3.3 for the 0.42 by
0.205 um dummy. That gives threshold sigmas of 11 and 38 mV, and 5.5 and
22.4 mV on the dark Vr, which root-sum to the 21.5 mV that the 30 samples
show. The dummy is the mismatch. Its charge error is Cox times its area
times its threshold sigma, which goes as sqrt(wl) times that factor, and
that product stays between 0.92 and 1.04 from 0.42 by 0.15 um to 1 by
0.5 um, so no nfet dummy of any size does better.

A pfet_01v8 dummy with both ends on fd and its gate on rst_b never forms a
channel (its gate never falls below fd by a threshold), so it couples only
through its overlap and carries no threshold. At 1.9 by 0.15 um it put the
dark Vr at +56 mV at tt, and ten mismatch samples there gave about 10 mV of
sigma, half the nfet dummy's. But it does not follow Mrst's channel charge
over the corners: the dark Vr read +181 mV at ss_cold and +33 mV at ss_hot
(``darkmc``, far end, schematic), a spread of 150 mV against 40 mV with the
nfet dummy. It was not adopted. A mix of the two keeps the nfet dummy's
charge error, since that error does not shrink with the dummy's size.

### Where it stands

The window is out of reach by about 22 mV on the schematic with the pixel's
own reset noise and the mismatch of the nfet dummy (attempt 2 is the design).
With the core extracted, in the whole sign-off run that the README quotes,
the spread runs from -57.1 mV (ss_cold, near end) to +154.1 mV (tt, near
end), 211 mV, and the lit gain changes by -5.4 % at ff_hot (``dark``). The
30 ``darkmc`` samples there hold 3 sigma about the mean inside the window
(+6.1 to +127.1 mV for Vr). The two
remaining levers are outside this column: a smaller fd reset noise, which
needs a reset edge slow enough for the loop to filter its own noise (a
transient with noise, which ngspice cannot run), and a lower 4 us gain,
which the 1 us gain's margin (11.1 at ss_hot, extracted) cannot give. The
rows ``review_dark_high_4us``, ``review_dark_low_4us`` and
``review_dark_gain_shift`` stayed pending with these figures until the
column's Zero took the frozen error off the dark level (Dark level at 4 us
with the Zero, below), which is the lever that this column had after all.

## One analysis a run with the Icarus runtime

The first ``dark`` deck ran a ``.noise`` of a reset replica before its
transient, so that the shift could follow its own 3 sigma. The Icarus
runtime behind d_cosim can run only once in a process, so the sequencer was
dead in every analysis after the first. Run after the transient, the
replica's ``.noise`` worked, but the co-simulator's warnings void the run.
The deck now has only the transient, a fixed shift that covers 3 sigma at
every corner, and a post that takes the reset noise from the ``noise``
bench's figures at each corner.

## First row after the operating point

In the first ``dark`` runs the nominal rows came first, and at ff_hot their
fd settled 0.24 mV above that of the later rows, because the first Reset
starts from the operating point, where fd floats. The nominal row then read
a 4 us gain of 66 instead of 57 and made the shifts look 30 % asymmetric. A
100 ns row now leads the bench. ``darkmc`` still reads its one row first,
which at tt puts it about 2 mV away from a later row.

## Model against the transistors

The model (discas/model.py) takes its parameters from block simulations that
the ``model`` bench makes at the same corner, with the core extracted, and
compares its gain with three sequenced dark and lit rows at 250 ns, 1 us and
4 us. Three versions were run at every corner before the model held the
transistors within a few percent.

The first took Ctot from the admittance of col at 1 MHz with col at vrst,
and gm from the slope of the pixel current at the reset level. It read
every gain 3.3 to 4.6 % low at tt. The admittance counts the junctions on
col at 0.3 V, where they are largest, and the sample switch's level-dependent
charge shows in a real ramp but not in an ``.ac``. A ramp of a known current
(0.4 uA for 8 and 16 clocks, with the sequencer's edges on the kit's drivers)
gave 2.80 pF against 2.86 pF, and took the error to -1.4 % at 250 ns and 1 us
and -2.7 % at 4 us.

The rest was two things that a block simulation with fd held by a source
does not see. After Reset opens, fd sits 0.3 to 1.3 mV below its reset
level (injection, and the clamp pulling col down to vrst through Cc), where
the pixel's gm is about 1 % higher. And the capacitance on col falls from
2.86 pF at 0.3 V to 2.74 pF at 0.6 V, so the 4 us rows, which end near 0.6 V,
integrate on less than the ramp measured. The window deck now opens a real
Reset on the kit's row drivers and reads fd where the first window starts,
and the model integrates the charge balance on col with the pixel current,
the column current and Ctot as curves, the latter's shape from ``.ac`` at
eleven levels and its value from the ramp. The worst error is then 1.1 % at
tt, 0.7 % at ss_cold, 1.5 % at ss_hot and -3.1 % at ff_hot, all at 250 ns for
ff_hot (``model``, core extracted; the follower change below moves these
figures by less than 0.1 %).

The remaining -3.1 % at ff_hot and 250 ns is the window offset d. The ramp
reads -5.2 ns there, but the transistor row behaves as if its window were
about 7 ns longer than the model's. The lit row's fd may still be settling
after the transfer when the window opens, which no known-current ramp sees.
It is within the 5 % of the specification and is left as it is.

One slip cost a run: the first pixel curve was cut at the first sweep point
below the reset level, 1 mV down, and the model then took the current there
as its zero. At ff_hot that read the secant gm of a 4 mV step 25 % low and
the 4 us error as -24 %. The curve now starts exactly at the reset level.

## Planted fault for the model

The fault that moves a figure of the model had three candidates. A coupling
of 1 fF from col to fd (in place of the estimated 0.01 fF) does not reach
the gain ratio first: the clamp pulls col down by about 0.45 V after Reset,
which drags fd down by 8 mV through Cc, and the dark level of the 4 us row
ran past the swing, so the ratio bench could not measure it. A row-select
cascode at the minimum length raised the column conductance from 5.7 to
15.4 nS and cut the 4 us gain by 3.7 %, not enough to leave the ratio's
limits, and the unselected rows' conductance stayed at 1.0 nS against 2 nS.
The fault kept is a unit slip in the column line's wire load at the core end
(1p in place of 100f). The model's Ctot grows from 3.1 to 4.0 pF at ss_hot,
and the 1 us gain falls to 8.6 there (10.7 at tt), which gain_1us catches. A
first try put 2.5p in the middle of the line, behind 400 Ohm. It also failed
gain_1us, but the model bench could not read it, because a Reset of 16
clocks from the operating point no longer settled: the window deck now
resets for 1.4 us before its windows. For the array, the first try with Cc
shows that a col to fd coupling from a missing shield appears first as a dark
level out of the window, then in the gain ratio.

## Crossed corners

The locked corners pair the slow process with low supply and the fast process
with high supply. The specification allows any supply from 1.62 to 1.98 V at
any temperature from -20 to 85 C, so before the corners are closed we ran the
four shortest benches that cover every block once at eight crossings of those
ranges. ``startup`` and ``loop`` cover the pixel, ``headroom`` the sink, the
unselected rows and the followers, and ``column`` the sample-and-hold bank and
the whole sequenced column. The run is not part of CI.
``python3 -m discas.crossed`` writes a configuration with the same cells,
settings and bench stanzas, the crossings as its corners and the rows of the
two sign-off files that judge these four benches, and has signoff run it on
three cores. Rows held at tt alone (the main function at tt, power) and the
mismatch row of the 1 us gain are left out, because a crossing is neither the
typical corner nor a mismatch run. The generator then writes every figure with
its row, its limit and whether it was met to doc/crossed_corners.csv, and
checks that this agrees with signoff's verdict on each row. The whole run took
about 9 minutes.

As in the whole sign-off, colcore is extracted from its layout by Magic
(capacitance only), and the pixel, the unselected rows and the column line are
schematics with estimated wire loads. The sink and follower sweeps inside
``headroom`` are schematics of their own.

| Crossing | Process | Supply | Temperature | Res and cap | Why |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -20 C | low | Slow and cold with the MIM capacitors low, where ss_cold has them high |
| ss_cold_hv | ss | 1.98 V | -20 C | high | Slow and cold at high supply, where fd sits highest and the body effect on Mrst is largest |
| ff_hot_lv | ff | 1.62 V | 85 C | high | Fast and hot at low supply, the most leakage with the least headroom, and high capacitors with fast transistors |
| ff_cold | ff | 1.98 V | -20 C | high | Fast and cold, the fastest reset loop, with high capacitors |
| fs_hot_hv | fs | 1.98 V | 85 C | typical | Fast pfet with slow nfet, the least Mrst overdrive under the pixel's VSG |
| fs_cold_hv | fs | 1.98 V | -20 C | typical | The same pair cold, where the nfet threshold is highest |
| sf_cold_lv | sf | 1.62 V | -20 C | typical | Slow pfet with fast nfet, the least room for Mcs, Mrs and the followers |
| sf_hot_lv | sf | 1.62 V | 85 C | high | Slow pfet hot with high capacitors, the least pixel gm and 1 us gain |

The kit's names for the mixed corners need care. In sky130A's model library
the sf section slows the pfet and speeds the nfet, and fs does the reverse. One
operating point of each device (W = L = 1 um, VGS = 0.9 V) gave 14.3 uA for
the nfet and 24 nA for the pfet at sf, 9.2 uA and 140 nA at fs, and 11.6 uA
and 59 nA at tt. The pixel's Mcs and Mrs and both followers are pfets, while
the sink, the reset switch and the clamp (which passes 0.3 V mostly through
its nfet) are nfets. sf is therefore the pfet headroom corner and fs the
corner of the reset switch. The column has no kit resistor, so the res and cap
setting moves only the MIM capacitors of Cr and Cs.

### Results

With the 80 um follower signoff's verdict was FAIL. Eleven of the fourteen
judged rows hold at every crossing, and so does the stretch row of the 1 us
row time. Three rows are missed.

| Row | Limit | Worst | Crossing | Locked corners' worst |
|---|---|---|---|---|
| R1: Mrst overdrive, loop closed | at least 0.1 V | 0.084 V | fs_hot_hv | 0.19 V (ff_hot) |
| R8: follower gain change over the swing | at most 0.5 % | 1.02 % | sf_cold_lv | 0.41 % (ss_cold) |
| R4: sink output resistance at col = 0.25 V | at least 200 MOhm | 26.7 MOhm | fs_hot_hv | 29.1 MOhm (ff_hot) |

R1 misses at one crossing by 16 mV. R8 misses at one crossing by twice its
limit. R4 misses at all eight, from 26.7 to 79.7 MOhm, as it does at the locked
corners. The rows that hold with the least room are these.

| Row | Limit | Worst | Crossing | Locked corners' worst |
|---|---|---|---|---|
| Gain at Tch = 1 us | at least 10 | 11.20 | sf_hot_lv | 11.25 (ss_hot) |
| Reset start-up | at most 400 ns | 351 ns | sf_cold_lv | 349 ns (ss_cold) |
| Reset loop phase margin | at least 60 deg | 78.6 deg | fs_hot_hv | 84.0 deg (ff_hot) |
| R3: Mcs margin while integrating | at least 0 V | 0.092 V | sf_cold_lv | 0.12 V (ss_cold) |
| R3: Mrs margin in Reset | at least 0 V | 0.098 V | fs_hot_hv | |
| R3: vcas window | low edge at most 0.25 V, high edge at least 0.25 V | 0.131 to 0.369 V | fs_hot_hv, sf_cold_lv | 0.06 to 0.40 V |
| R8: voltage across the follower's source at 0.75 V in | at least 0.05 V | 0.178 V | sf_cold_lv | |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.12 us | fs_cold_hv | 3.11 us (ff_hot) |

The operating points below come from the same netlists with the headroom
bench's circuit, run again in ngspice with the devices' parameters printed.

With the 160 um follower the same run reads 12 of the 14 rows met. R8 is
0.28 % at sf_cold_lv and 0.42 % at worst (fs_hot_hv), the 1 us gain 11.12 at
worst (sf_hot_lv), start-up 351 ns (sf_cold_lv) and the phase margin 78.6 deg
(fs_hot_hv). R1 at fs_hot_hv and R4 stay missed, and doc/crossed_corners.csv
holds this second run.

### With the 255 unselected rows

The crossings were run again on commit 667da4f (``make crossed``, core
extracted), with ss_hot_hv (slow, 1.98 V, 85 C, high capacitors) added. The
headroom bench at fs_cold_hv found no operating point at vcas = 0.92 V in its
vcas sweep (gmin stepping, source stepping and the transient operating point
all failed, also with larger iteration limits, gmin steps or node guesses on
the cascode nodes in a copy), so signoff voided that run and the generator
wrote no table. KLU in the headroom deck converged there but took 221 CPU-s
at ss_hot against 70, so it was not kept. doc/crossed_corners.csv still holds the run above, with one
unselected row, and signoff/pending lists the crossings. With a 1 um Mrs the
same sweep had failed at ss_cold_hv instead. The other benches gave every
figure:

| Row | Limit | Worst | Crossing | Next |
|---|---|---|---|---|
| Gain at Tch = 1 us | at least 10 | 9.95, missed | sf_hot_lv | 10.31 (ff_hot_lv), 10.64 (ss_hot_hv) |
| Reset start-up | at most 400 ns | 324 ns | fs_hot_hv | |
| Reset loop phase margin | at least 60 deg | 88.1 deg | fs_hot_hv | |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.54 us, missed | sf_cold_lv | 3.34 us |

sf_hot_lv has the slow pfet of ss_hot with a fast sink, and reads 3.8 % below
ss_hot (10.34 at the locked corner). The slow pfet with the high MIM
capacitors sets the 1 us gain, as at ss_hot, so the mixed corner is the
lowest. Neither crossing is a corner of the specification.

### Mrst overdrive at fs_hot_hv

The gate of Mrst sits at vdd and its source at fd, which the reset loop puts
one pixel VSG below vdd. The overdrive is therefore the VSG of Mcs less the
threshold of Mrst at a source-bulk voltage of fd, and the supply enters only
through that body effect. At fs_hot_hv Mcs carries 2.50 uA at a VSG of
0.912 V, 13 mV above its own threshold, so fd sits at 1.068 V. Mrst's
threshold there is 0.828 V, of which 0.20 V is body effect (0.627 V with the
bulk on the source), and the overdrive is 0.084 V. Heat and the mixed
process share the loss about equally. From fs_cold_hv to fs_hot_hv the VSG of
Mcs falls by 0.175 V but Mrst's threshold only by 0.057 V, which costs
0.118 V, and the fast pfet with the slow nfet reads 0.106 V less than ff_hot
at the same supply and temperature.

No device leaves saturation here, and Mrst still conducts 17.6 uS across the
closed loop. The loop and start-up rows hold at this crossing (78.6 deg,
284 ns), although the phase margin is the lowest of all crossings, which fits
the weaker switch. The same high fd leaves Mrs 98 mV of margin in Reset
(VSD 0.219 V against a Vdsat of 0.124 V) and lifts the low edge of the vcas
window to 0.131 V.

Three mends are open. An nfet_01v8_lvt Mrst with an lvt dummy has a threshold
of 0.681 V at the same bias, 0.147 V lower, which gives about 0.23 V of
overdrive. It needs the dummy retuned and the dark-level mismatch run again,
and raises the off-row leakage, where R6 has a large reserve (0.0034 nS
against 2 nS). Mrst in an isolated p-well with its bulk on fd would remove
the 0.2 V of body effect but put a well junction on fd in every pixel, which
costs conversion gain and leakage. A larger VSG of Mcs would cost gm/ID,
and the 1 us gain has only 12 % of room at sf_hot_lv. We would try the lvt
pair first, with the next change of the reset pair. It was taken with the
Zero, as attempt 2 (Reset pair in nfet_01v8_lvt, below): 0.231 V here.

Attempt 1 took the other lever, Mrst's length. In this kit the nfet_01v8
threshold falls as the channel grows longer: at fs_hot_hv with the source at
the fd level it is 0.958 V at L = 0.15 um, 0.828 V at 0.5 um (drawn), 0.798 V
at 1 um and 0.751 V at 2 um, and it does not move with the width (0.828 to
0.841 V from 0.6 to 2 um). With Mrst 0.6 by 1 um, ``headroom`` at fs_hot_hv
reads 0.114 V of overdrive, ``loop`` there 74.1 deg and ``startup`` at
ss_cold 348 ns (core extracted, run outside CI). The doubled channel charge
lifts the dark Vr at 4 us to +192 to +254 mV with the dummy unchanged in
width and doubled in length (0.42 by 0.41 um). The dummy's length is a steep
lever: 0.54 um brings the nominal dark Vr to -12.5 to +72.6 mV over the four
corners and both ends of the row line, and 0.65 um to -54 to -92 mV. At
0.54 um the spread with the 3 sigma reserve of the present tables runs from
-91.6 mV (ss_cold) to +154.6 mV (tt, near), 246 mV against the present
210 mV, and the lit gain moves by -6.1 % at ss_cold. The longer Mrst widens
the spread of its injection over the corners (85 mV of nominal dark Vr
between ss_cold and tt, against 41 mV now) before its larger mismatch charge
is even counted, so the attempt was not kept.

### Follower gain at sf_cold_lv

In the sf section the threshold of pfet_01v8_lvt moves by 0.149 V, against
0.09 V in ss, so at -20 C and 1.62 V the follower's VSG is 0.709 V with
0.3 V in (0.658 V at ss_cold_low). With 0.7 V in, the output sits at
1.395 V and leaves the 160 by 2 um current source 0.225 V, 2.4 times its Vdsat
of 0.095 V. The source is saturated by the Vdsat test, but its output
conductance has risen from 2.7 uS (0.3 V in) to 7.3 uS, and its current has
dropped from 23.5 to 22.1 uA, which takes the follower's gm from 372 to
350 uS. The gain gm/(gm + gds) over both devices falls from 0.966 to 0.957,
which is the 1.02 % that the bench reads. R8's own headroom row is met with
0.178 V at 0.75 V in, so the flatness row is the one that catches it.

The follower's VSG is what uses up the room. In sweeps of the follower alone
with the bench's load (schematic, at the kit's corner sections) the drawn
follower reproduces the bench's 1.018 % and 0.406 %, and a wider follower
fixes the row.

| Follower | sf_cold_lv | ss_cold | tt | ff_hot | fs_hot_hv | Worst of all twelve corners |
|---|---|---|---|---|---|---|
| 80 by 0.7 um (drawn) | 1.02 % | 0.41 % | 0.21 % | 0.30 % | 0.33 % | 1.02 % (sf_cold_lv) |
| 120 by 0.7 um | 0.52 % | 0.15 % | 0.28 % | 0.35 % | 0.38 % | 0.52 % (sf_cold_lv) |
| 160 by 0.7 um | 0.28 % | 0.02 % | 0.33 % | 0.40 % | 0.42 % | 0.42 % (fs_hot_hv) |

A longer source (320 by 4 um) with the drawn follower read 1.11 %, because it
keeps the same Vdsat. The follower is now 160 um wide, drawn as 32 fingers
of 5 um in each of the mirrored buffers. It doubles the follower's gate
capacitance on Cr and Cs, most of which the follower's gain bootstraps. It
runs deeper in weak inversion when fast and hot, where its change grows to
0.42 % (fs_hot_hv, the ``headroom`` run of the mended core), still inside
R8. The core's configuration passes with the wider follower (DRC, LVS and
the extracted 1 us gain, 11.16 at ss_hot at worst).

### Sink output resistance

The crossings confirm the analysis in the section on the sink's output
resistance. The hot crossings read 26.7 to 32.2 MOhm and the cold ones 78.9
to 79.7 MOhm. The worst, 26.7 MOhm at fs_hot_hv, is below the locked
corners' 29.1 MOhm, and the open item quotes both. There the units' drain sits at 0.153 V with col at
0.25 V, so the cascode has 0.097 V (about 3 Ut at 85 C) and a gds of 3.0 uS
against 61 uS of gm and gmbs. With 0.81 uS from the five units that gives
about 26 MOhm.

## Gain read before the transfer edge

Since the first cut the column and ratio benches judged the lit row's CDS
output over its fd step, each less a dark row's, and printed the
specification's figure beside it. That figure was low, because the level
before the transfer was read 2 ns before tg crossed half the supply. The tg
line (buf_4 through the row line) starts to move some 3 ns before that
crossing and had already lifted fd through the transfer gate's overlap. In a
``column`` run at ss_cold (core extracted, before the Zero) fd read
476.063 mV there against 475.517 mV before tg moved, so the dark row's step
read +0.29 mV where fd in fact rises by 0.25 mV, and the 1 us gain on the
specification's figure read 13.54 where it is 14.79. The dark reference
cancelled the constant error, which is why it had hidden it.

The level before the transfer is now read 2 ns before tg first leaves its
level by 1 % of the supply, looking back from the half-supply crossing over
20 ns of Clamp s (``benchpost.edge_start``), and the binding gain rows read
the specification's figure. The same ss_cold run then gave 14.79, and the
dark-referenced figure 14.69. A known-answer test puts a 10 ns tg edge and a
feedthrough ramp ahead of the crossing, and a second one a dip of the line
before it rises.

## Zero loop margin

The first Zero, on the sink as built (80 by 4 um cascode), rang. The
``zloop`` bench, which breaks the loop at the output units' gates, read 35.6
deg at 5.29 MHz at tt, 32.4 at ss_cold, 34.5 at ss_hot and 33.5 at ff_hot
(schematic). The second pole is the cascode's source: 1.18 pF of Cgs against
58 uS at tt. Sweeps on scratch copies of the sink, with the reference
cascode kept at the same current density and length, gave these margins at
tt and ss_cold and these sink resistances at col = 0.25 V:

| Cascode | Margin (deg) | Sink resistance (MOhm) | Note |
|---|---|---|---|
| 40 by 4 um | 49.6 / 46.2 | 51 / 63 | |
| 20 by 4 um | 59.5 / 56.3 | 29 / 35 | units' drain down to 0.08 V |
| 10 by 4 um | 64.7 / 60.9 | 5 / 8 | cascode squeezed |
| 40 by 2 um | 62.3 / 58.7 | 48 / 55 | |
| 20 by 4 um, 15 by 15 um MIM on the gates | 65.9 / 63.4 | | crossing down to 4.7 MHz, slower Zero |
| 80 by 1 um | 65.4 / 61.6 | 43 / 61 | |
| 40 by 1 um | 68.7 / 65.1 | 47 / 55 | kept |
| 20 by 1 um | 70.3 / 67.0 | 38 / 40 | units' drain 0.09 V |

The cascode is 40 by 1 um and the reference cascode 16 by 1 um. The loop
then has 68.7 deg at 6.04 MHz at tt, 65.1 at ss_cold, 68.1 at ss_hot and
69.9 at ff_hot, with no hold capacitor, and a Zero of ten clocks leaves the
dark Vr moving by -0.52 to -0.54 mV per mV of fd shift at tt and -0.70 to
-0.83 at ss_cold (``dark``, schematic), where it moved by 61 to 64 without
the Zero. With the old cascode the same Zero put the gain ratio at 13.13 at
ss_cold.

The first cut of the loop bench also read the margin 4 degrees high. Its
return path, a second sink on col with az closed, had its unit drains at 0 V,
so those units sat in triode with more gate capacitance and no Miller step. A
controlled source now makes the return units' drains follow the forward
units' drains. The return sink's own cascode drain adds about 20 fF on col,
worth under 1 degree.

## Held outputs when the gates rejoin the reference

When azhold falls in Hold, the reference switch puts the held gates (about
1 pF, a few mV away from ibias) back on the ibias node. Charge sharing and
the switch's own charge lift ibias by about 1 mV for some 70 ns, and xp1
carries that into vbp, which holds both followers' current-source gates and
recovers in about 200 ns. Both held outputs move together, by 0.41 mV at tt
and 0.25 mV at ss_cold about 130 ns after shs opens (``column``, schematic),
and by about 0.7 mV on the extracted core, while Vs - Vr moves by a few uV.
The first retiming of the sequenced benches failed on it, because the posts
require the outputs to stay within 0.25 mV over the 200 ns before they are
read, and the rows were first put 300 ns further apart for it.

Most of the charge is the switch's own. Just before Hold the gates sit only
0.1 to 0.9 mV above ibias, and both nets jump up together when xref closes
(about 0.7 and 1.0 mV at tt). Schematic ``column`` runs, largest move of the
held outputs from 100 ns after shs opens (mV at tt, ss_cold, ss_hot, ff_hot):

| Variant | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| as first built | 0.42 | 0.25 | 0.40 | 0.55 |
| full-size dummy of xref on ibias, gate on azhold | 0.11 | 0.02 | 0.17 | 0.19 |
| a quarter of the vbp current | 0.37 | 0.08 | 0.57 | 0.67 |
| ideal 1 MOhm between ibias and xp1's gate | 0.08 | | | |
| 10 pF more on ibias (ideal) | 0.07 | | | |
| dummy and 200 kOhm in series with xref | 0.05 | | | 0.06 |
| dummy and two 0.42 by 16 um nfets from ibias to xp1's gate | 0.04 | 0.01 | 0.05 | 0.07 |
| dummy on the gates, gate on azhold (kept) | 0.09 | 0.01 | 0.12 | 0.06 |

A quarter of the vbp current made vbp four times slower, and the first row
after the operating point, whose outputs fall by 1 V, then kicked vbp for
microseconds. A slow reconnection left the gates up to 0.17 mV off the
reference at the end of the next Reset. The two filter nfets (one alone
missed at ff_hot, and an nfet_01v8 of 0.42 um fails the kit's parameter check
at ss from about 19 um long) held the outputs best but added 6.8 uV each to
the 4 us noise at tt, through vbp, xcp and the cascode's gate, which took it
from 20.1 to 22.3 uV. A dummy on ibias put its own charge into the Zero at
the Gap after Reset and raised both held levels by 0.2 mV at 1 us. The dummy
kept sits on the gates: when xref closes the gates and ibias are joined, so
it gives back what xref takes, and at the Gap after Reset the Zero then
absorbs its charge. On the schematic the outputs move by at most 0.12 mV, both together.

The drawn core showed more of it: 0.06 to 0.34 mV, worst at ss_cold
(``column`` of signoff/colcore.toml, core extracted), with the opposite sign.
The azhold line couples 0.165 fF onto ng in the drawing (0.039 fF of it the
dummy's own gate) and azhold_b only 0.024 fF, so the falling azhold pulls the
gates down as they rejoin the reference. With the rows brought back to their
first spacing, the first row after the operating point still moved by
0.32 mV in the 200 ns before it was read, so every sequenced bench keeps its
rows 300 ns further apart than before the Zero. The moves are common to both
outputs, so Vs - Vr moves by a few uV, and they stay inside the 1 mV
settling band. The two lines' coupling onto ng is now balanced in the drawing
(Held outputs in Hold with the smaller fd).

## Coupling onto the held gates in the drawn core

The first drawing of the Zero put 0.71 fF of col on ng (Magic, capacitance
only), because the col track crosses the five output gates on its way to the
cascode. A vss met1 patch under the col track alone left 0.40 fF through the
gaps, and col moved to met3 over a met2 shield was worse (0.80 fF), since
met3's fringe reaches the wide gate poly beyond the shield. What was kept is a
vss met1 plate over every unit gate (reference and dummies alike, so the row
stays even), az drawn with li-only columns, col fed to az in li, the az line
moved below the azhold line, and a vss strip between the col track and ng's
riser. ng then carries 0.10 fF to col, 0.03 fF to az and 0.11 fF to azhold,
of 27 fF of wiring.

## Reset pair mismatch in the dark bench

The dark bench measures every reserve at its own corner. The first way tried
for the reset pair's mismatch was its sensitivity to each device's threshold
(``delvto`` of 5 mV on Mrst and on the dummy in a transient of Mrst opening
on the kit's drivers), scaled by the kit's threshold slope for nfet_01v8
(3.356 mV um over the root of the area). It gave 125 uV on fd at tt, where
the first cut's 30 darkmc samples had shown about 363 uV. The kit varies
voff (7 mV um) and the oxide thickness as well as the threshold, and voff
moves the charge that a switch leaves as it turns off. The bench now runs
the same opening 30 times with the kit's mismatch on and fixed seeds, and
takes the spread of fd's frozen step: 373 uV at tt (schematic), in line with
the older samples.

## Linearity rows spread over the swing

The linearity bench had its packets in even steps to 1.05 fC and then in
steps of about 9 %, so that every corner had a row just under vrst + 0.4 V
and four below it. Four of the seven rows inside the swing then lay in its
top quarter, and the best-fit line weighted the top (the design review's
finding D5 resampled the same tt rows evenly and read 2.2 to 2.6 % against
the 1.97 % reported). The swing
ends between 1.43 fC (ff_hot) and 1.77 fC (ss_hot) in the first whole run with
the Zero (core extracted). The packets now rise in 13 even steps of 0.14 fC
to 1.68 fC. The rows inside the swing are then evenly spaced in fd step at
every corner, and the highest one lies within 10 % of the top wherever the
swing ends above 1.4 fC, which the post still requires.

## Model with the Zero

The first model of the Zero read the 4 us gain 2.9 % high at tt (``model``,
schematic). With az open, the sink's gates float, and they follow col
through the output units' gate-drain capacitance, since the units' drains
follow col through the cascode: the gates rise by 0.17 mV over a 256 mV ramp
in the sequenced rows, and the sink then takes more current as col rises. A
DC sweep of col with the gates held does not see it. The model bench now
takes the ratio of the gates to the drains from an ``.ac`` (0.10 at tt) and
the drains against col from the sweep, which makes a held-gate current
against col (68 nS near vrst at tt). A single conductance gave -1.0 % at
4 us, the curve +0.08 %.

The black level is mostly fd drooping between the windows. The fd step is
read over 16 clocks, but the windows start Tch + 21 clocks apart, so the
signal window sees fd lower by the droop over Tch + 5 clocks: at ff_hot and
4 us, 98 uV/us gives 25 mV, 8 % of the lit row's output. Without the droop
the model read the 4 us gain 5.5 % low at tt and 9.7 % low at ff_hot against
the specification's figure. The window deck first missed half the droop,
because it had no bench photodiode, whose transfer gate leaks from fd; it
carries one now. It also first clamped Cr from the operating point's 1.69 V,
which disturbed the held gates for 500 ns, and now clamps Cr to vrst before
Reset. A slip in the fit of the current that the Zero leaves (the droop's
start taken twice from the window's absolute time) put the model's 4 us dark
Vr at 31 mV against 25.5 mV, and 25.3 mV once fixed.

## Reset pair in nfet_01v8_lvt

The crossed corner fs, 1.98 V, 85 C left Mrst with 0.084 V of overdrive
against R1's 0.1 V (attempt 1 under Crossed corners, a 1 um long Mrst). With
the Zero holding the dark level, the pair's threshold mismatch no longer sets
the dark window, so the nfet_01v8_lvt pair was tried again (attempt 2). Mrst
stays 0.6 by 0.5 um, and the dummy is the same device, 0.42 um wide. Its
length was swept with the dark bench's opening deck (fd's frozen step as
Mrst opens, no mismatch, schematic, mV near and far on the row line):

| Pair | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nfet_01v8, dummy 0.42 by 0.205 um | -1.04 / -0.85 | -0.69 / -0.64 | -1.41 / -1.34 | -0.60 / -0.43 |
| lvt, dummy 0.42 by 0.23 um | -0.45 / -0.33 | +0.22 / +0.21 | -0.95 / -0.91 | -0.89 / -0.60 |
| lvt, dummy 0.42 by 0.24 um (kept) | -0.16 / -0.04 | +0.53 / +0.52 | -0.67 / -0.63 | -0.64 / -0.35 |
| lvt, dummy 0.42 by 0.25 um | +0.13 / +0.25 | +0.83 / +0.82 | -0.40 / -0.36 | -0.40 / -0.12 |

The lvt pair has less mismatch on fd, not more. The dark bench's 30 samples
read 174 to 217 uV over the corners, against 376 uV for the nfet_01v8 pair
at ff_hot near the driver. The kit varies voff for nfet_01v8 (slope 0.007)
and not for the lvt device, and the narrow dummy is where that weighs most.
The 3 sigma gain shift fell from 1.63 % to 1.29 % there. The overdrive at the
crossed corner is 0.231 V (headroom, schematic), 0.342 V at worst over the
locked corners, and every row of the crossed corners but the sink resistance
is met (``make crossed`` with ``--schematic``, doc/crossed_corners.csv).

## Dark level at 4 us with the Zero

With the Zero the dark level no longer carries the frozen error on fd. The
dark bench moves fd by 3 sigma of reset noise and pair mismatch before the
Zero and the held gates by 3 sigma of the Zero loop's sampled noise after
it, and adds the two terms as a root sum on each side. The dark Vr moves by
-0.5 to -0.8 mV per mV of fd shift (61 to 64 without the Zero) and by about
-85 mV per mV on the gates, so the gates' noise (86 to 96 uV rms) is now the
larger term, about 25 mV at 3 sigma. The whole spread over the corners and
both row ends is in the README's results (``dark``, core extracted), inside
the -10 to +110 mV that leaves 40 mV to spare at each end of the window.

## Inner nets of a drawn core

The first whole run with the Zero read 11.3 uV of noise at tt with the core
extracted, half of what the schematic gave. The noise bench held the gates
through ``xcol.xcore.xsink.ng``, but the drawn core names the sink's nets
``xsink_ng``, and signoff maps a schematic's inner name to the drawn one only
where the core is instantiated at the top of the deck. ngspice made a new,
unconnected node under the old name, the gates floated to 0.1 V, and the
``.control`` errors that followed did not stop the run. The Zero loop bench
had the same fault. Both benches now place the column's parts themselves
(pixel, coupling, unselected rows and core), the noise post checks that the
held gates sit within 1 mV of a Zero replica's, and the command benches
(``dark``, ``model``) rename the sink's nets when the netlist is a drawn core
and read their outputs back under the schematic's names (tests/test_decks.py).

## gmin on fd and the held gates

ngspice puts gmin (1e-12 S by default) across every junction of a BSIM4
device. fd has four junctions (Mrst's source, both ends of the dummy and the
bench transfer gate) and touches nothing else but gates, so the default gmin
alone drew about 4 pA per volt from it. The model bench read fd drooping by
30.7 uV/us at ss_cold and 98.3 uV/us at ff_hot, and with gmin at 1e-15 it
reads 0.03 and 22.8 uV/us: what is left at ff_hot is the kit's own junction
leakage at 85 C. Both configurations now set gmin=1e-15 in their spice
options. Every operating point converged: the reset loop, start-up, the Zero
loop, the noise bench and the dark bench's decks ran at ss_cold and ff_hot in
the run below, and at all four corners in the whole run of this version.

The droop had made most of the black level, which the datasheet had put down
to the transfer gate's leakage. We reran the benches that read a row's levels
at ss_cold and ff_hot on the extracted core of commit 126205e with only gmin
changed (``signoff sim`` of column, ratio, swing, dark, model, noise, loop,
zloop and startup, 30 mismatch samples left out). Against that commit's
whole run at the same corners:

| Figure | ss_cold before | ss_cold gmin 1e-15 | ff_hot before | ff_hot gmin 1e-15 |
|---|---|---|---|---|
| fd droop (model) | 30.7 uV/us | 0.03 uV/us | 98.3 uV/us | 22.8 uV/us |
| Black level at 4 us (ratio) | 8.87 mV | 0.50 mV | 25.6 mV | 7.95 mV |
| Gain at 4 us on the specification's figure (ratio) | 57.6 | 55.3 | 58.8 | 54.4 |
| Gain ratio (ratio) | 14.46 | 13.89 | 15.72 | 14.56 |
| Gain at 1 us (column) | 14.72 | 14.72 | 14.07 | 13.87 |
| Gain change, half to full swing at 4 us (swing) | 0.21 % | -2.53 % | 3.66 % | -0.62 % |
| Dark Vr at 4 us, near (dark) | 31.4 mV | 27.3 mV | 27.2 mV | 18.1 mV |
| Lowest dark level with its reserves (dark) | -2.0 mV | -1.6 mV | 3.7 mV | -24.0 mV |
| Lit gain change with fd moved by 3 sigma (dark) | 1.27 % | 1.27 % | 1.29 % | 1.30 % |
| Model against transistors (model) | 0.24 % | 0.26 % | 0.25 % | 0.25 % |

Noise, the reset loop's margin, start-up and the Zero loop's margin moved by
less than 1 %. The droop had lifted the 4 us gain on the specification's
figure by 4 to 8 %, because the signal window sees fd lower by the droop over
Tch plus five clocks, so the ratio that it hid was 2 % inside its limit at
ss_cold rather than 6 %. Of the 506 figures that both runs print at those two
corners, 278 moved by more than 1 %, all of them in the dark (145), model
(60), ratio (38), column (22) and swing (12) benches.

## The smaller fd

fd is mostly the gate of Mcs, so a shorter and narrower Mcs at the same W/L
keeps gm and shrinks fd. A DC sweep of the device alone at 2.5 uA and
|Vds| = 1 V gave these transconductances (uS):

| Mcs | tt, 27 C | ss, -40 C | ss, 85 C | ff, 85 C |
|---|---|---|---|---|
| 12 by 1 um (before) | 39.3 | 48.2 | 34.3 | 34.4 |
| 6 by 0.5 um (kept) | 39.0 | 47.5 | 34.2 | 34.5 |
| 8 by 0.5 um | 40.4 | 50.0 | 35.6 | 35.5 |
| 4 by 0.35 um | 37.7 | 45.7 | 33.0 | 33.1 |

With 6 by 0.5 um the noise bench measures fd at 16.0 fF at tt and 15.5 fF at
ss_hot (``noise``), 10.0 and 10.4 uV/e-.

The first run of the smaller pixel read the 1 us and 4 us gains 14 % low. The
dummy of 0.42 by 0.24 um had been sized on a 57 fF fd, and on 16 fF it left
fd 7 mV above its reset level at tt and 9 mV at ss_cold, which takes that
much current off Mcs, whose gm follows its current. More of Mrst's channel
charge now leaves through col, since fd is a smaller share of what Mrst sees,
while the dummy still takes all of its charge from fd. fd's frozen step as
Mrst opens (the dark bench's opening deck, schematic core, mV, far end of the
row line unless marked):

| Dummy length | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.24 um | +6.97 | | | |
| 0.21 um | +4.16 | +6.30 | | |
| 0.18 um | +1.35 | +2.66 | | |
| 0.15 um (kept), far | -0.04 | +1.06 | -3.23 | -1.04 |
| 0.15 um, near | -0.23 | +1.03 | -3.31 | -2.56 |

0.15 um is the kit's shortest device, so the spread over corners is what it
is. A step of -3.3 mV raises the pixel's current and gm by about 4 % at
ss_hot, which helps the 1 us gain there.

## The 4 us gain bought back

With gmin at 1e-15 the gain ratio on the specification's figure read 13.89 at
ss_cold on the extracted core, 2 % inside its limit of 13.6, and the smaller
fd takes about 1.5 % more through the col to fd coupling. We aim at 14.0 or
more at every corner, 3 % inside the limit.

Two things set the ratio. The first is the pixel itself. The 250 ns row needs
a 16 mV fd step to give the 50 mV of output that the bench asks for, and Mcs,
near gm/ID = 18 at ss_cold, is exponential enough that its mean gm over that
step is about 11 % above its small-signal gm, against 3 % for the 3.3 mV step
of the 4 us row (the model bench's linear gains, 3.82 and 57.1 against 4.23 and
58.9 at ss_cold). That costs about 8 % of the ratio and is the same for
any column. The second is the column's conductance while it integrates, which
costs about 7 % of the 4 us gain. The largest term was the held gates: with
az open they follow the units' drains through the units' gate-drain
capacitance (0.11 of the drains' move at ss_cold, ``.ac`` of the sink alone),
and the drains follow col because the cascode has a gain of only about 160.
Knocking out az, its dummy, the reference switch or its dummy in that deck
changed the gates' move by under 0.3 %, so the direct paths from col do not
matter on the schematic.

Variants on the schematic core, Mcs 6 by 0.5 um and its 0.15 um dummy,
``ratio`` at ss_cold and tt and ``zloop`` at ss_cold (limit 60 degrees):

| Sink | Ratio ss_cold | Ratio tt | Zero loop margin |
|---|---|---|---|
| as before (xcd 4 by 4 um, units' drains at 0.11 V) | 13.76 | 13.78 | |
| xcd 3 by 4 um (drains at 0.13 V) | 13.87 | 13.89 | |
| xcd 2 by 4 um (0.16 V) | 13.97 | 13.98 | 65.8 deg |
| xcd 1.5 by 4 um (0.19 V) | 14.02 | 14.00 | |
| xcd 2 by 4 um, cascode 40 by 2 um | 14.03 | 14.08 | 59.1 deg |
| xcd 1.5 by 4 um, cascode 40 by 2 um | 14.12 | 14.19 | 59.2 deg |
| xcd 2 by 4 um, cascode 60 by 2 um | 14.09 | 14.18 | 54.8 deg |
| xcd 2 by 4 um, 0.5 pF ideal on the gates | 14.05 | 14.07 | |
| xcd 2 by 4 um, 1 pF ideal on the gates | 14.09 | 14.11 | 74.8 deg |
| xcd 2 by 4 um, three 0.5 pF MIM units on the gates | 14.13 | 14.13 | |
| xcd 1.5 by 4 um, two MIM units | 14.13 | 14.14 | |
| xcd 2 by 4 um, cascode 40 by 2 um, two MIM units | 14.15 | 14.21 | 71.7 deg |
| xcd 1.5 by 4 um, cascode 40 by 2 um, two MIM units | 14.22 | 14.31 | 71.8 deg |
| the same with a 37.5 nA pedestal taken in the Zero | 14.27 | 14.43 | |
| the same without the MIM units, cascode 40 by 1 um | 14.07 | | |
| xcd 1.5 by 4 um, cascode 40 by 1 um, 50 nA pedestal, 0.32 fC at 250 ns, core extracted | 13.99 | 14.04 | |
| the same with 60 nA and 0.305 fC (kept) | see README | | |

A smaller cascode diode raises the units' drains, where the units sit deeper
in saturation and their gate-drain coupling falls (0.05 of the drains' move
at 0.16 V), and a hold capacitor on the gates divides what is left. A longer
cascode follows col less, but its source is the Zero loop's second pole and it
took the margin below 60 degrees, which the hold capacitor then gave back by
lowering the loop's crossing from 7.0 to 4.0 MHz.

The hold capacitor was drawn (two MIM units over the unit row) and then taken
out. In Reset the gates sit on the reference, so the capacitor hung on ibias
and slowed the reset loop's start-up from the col = 0 state to 490 ns at
ss_hot and 440 ns at ff_hot, against the specification's 400 ns (whole run,
core extracted). Joining it to the gates through a switch on azhold only
while they are held brought start-up back to 308 ns, but the switch's charge
in Hold moved the first row's outputs by 0.46 mV at ss_cold, and the
operating point of the dark bench's opening deck did not converge at ss_cold
with the plate's only DC path an nfet with its gate on its source. The sink
kept has the units' drains at 0.19 V, the 1 um cascode and no hold
capacitor, with the 60 nA pedestal below, which lifts col in the windows and
so also helps the ratio. With 50 nA and the 250 ns packet at 0.32 fC (raised
for 50 mV of output at ss_hot while the hold capacitor was in) the extracted
column read 13.99 at ss_cold. 60 nA and 0.305 fC, which still gives 51 mV at
ss_hot without the capacitor, bring it back above 14.

The units' drains at 0.19 V leave the cascode about 0.1 V at col = vrst, and
the sink's output resistance at col = 0.25 V falls from 28.8 to about 4 MOhm
(``headroom``, schematic sink), a row that was already out of reach. The
pedestal keeps col above vrst in dark rows.

## Dark level on the smaller fd

On 16 fF the bench transfer gate's own charge moves fd by -1.6 mV near the
driver and -1.0 mV at the far end after an empty transfer, against -0.46 and
-0.29 mV on 57 fF, and the 4 us gain carries that step onto the dark row's Vs.
With gmin at 1e-15 the droop no longer lifts the dark Vs either (26.8 mV
became -1.3 mV at ff_hot near the driver, gmin table above). The dark bench at tt (schematic core) then read a dark Vs of
-81 mV near the driver and -50 mV at the far end, and the lowest dark level
with its reserves at -93 mV, against the row's -50 mV. At ss_cold it read
-72 mV. At those levels col ends the signal window below vrst - 50 mV, where
the sink loses its current.

A pedestal now lifts both held levels by the same amount. An nfet mirror of
the reference units (1.9 by 2.5 um on ibias, 60 nA) pulls current from col
through a switch on az, during the Zero only. The Zero then leaves the held
sink carrying 60 nA less than the pixel, col rises by that current in both
windows, and both held levels sit higher by 60 nA over Ctot (2.5 to 3.0 pF):
about 80 to 100 mV at 4 us, 20 to 25 mV at 1 us and 5 to 6 mV at 250 ns. It cancels in Vs - Vr, and its current follows ibias, not
the pixel. The Zero then leaves the gates about 1 mV lower than it would, which adds
to the charge that they return to ibias in Hold (below).

Feeding a current into col during the windows instead was tried first. Each
way failed on something the Zero pedestal does not touch (``dark``,
``column`` and ``ratio``, schematic core):

| Pedestal | What it did |
|---|---|
| 50 nA pulled from col from the Zero to Hold | the wrong sign: the held levels fell by 35 mV |
| pfet_01v8_lvt 0.42 by 2.1 um on vbp, fed into col from the Zero to Hold | 59 to 108 nA over the corners, and held levels up to 160 mV at tt and 217 mV at ff_hot |
| pfet_01v8_lvt 2 by 15 um (38 to 40 nA) | its channel swung between saturation and triode with the switches, so its 0.25 pF of gate charge moved vbp and col: the opening deck read fd frozen 4.6 to 7.0 mV high with 1.2 to 1.5 mV of mismatch sigma, and the dark gain shift 4.5 to 6.0 % |
| the same, steered to vss outside the windows | the first row after the operating point still moved by 0.3 to 0.5 mV in the 200 ns before it was read at ss_hot |
| 37.5 nA pulled in the Zero, nfet 1.2 by 2.5 um | lowest and highest dark levels -46 and +77 mV at tt, 4 mV inside the low edge |
| 50 nA pulled in the Zero | -28 to +105 mV over the corners (whole run with a hold capacitor, core extracted) |
| 70 nA pulled in the Zero | highest dark level 155 mV at ff_hot, over the row's 150 mV |
| 60 nA pulled in the Zero (kept) | figures in the README |

## Held outputs in Hold with the smaller fd

azhold and azhold_b now couple equally onto the held gates (0.065 fF each,
Magic, capacitance only), under a vss met2 sheet over the Zero switches, and
xref's gate has a second contact whose li reaches under the gates' riser to
match the dummy's coupling. That left the schematic's own move, and a second
one: caprst, which rises in Hold, coupled 0.161 fF onto vbp where the vbp
track crossed the switch lines, against 0.007 fF from caprst_b. vbp now
crosses the switch row on met1 under a vss met2 shield (0.014 fF). With both,
and with the units' drains at 0.16 V, the column bench of the drawn core
settled at all four corners with its rows 300 ns closer (largest drift in the
200 ns before a read 0.223 mV at ss_hot against 0.25 mV, ``column`` of
signoff/colcore.toml with the rows moved in a copy).

The sink as kept moves the outputs more in Hold than the one the layout was
balanced on. The pedestal and the smaller fd's larger Zero corrections leave
the gates further from the reference when they rejoin it. With the rows
300 ns closer, the extracted column read 0.279 mV of drift in the 200 ns
before the first row's read at ss_cold, against the posts' 0.25 mV (``column``
with the rows moved in a copy), so every sequenced bench keeps its rows 300 ns
apart and signoff/pending lists it. With a hold capacitor on the gates it
was worse, 0.26 to 0.8 mV at ss_hot. At the old spacing every corner settles.

Two ways to keep vbp out of it were tried on the schematic, with the hold
capacitor in place:

| Variant | Result |
|---|---|
| xp1's gate follows ibias through a switch on azhold and holds on its own gate through Hold and Reset, a diode from ibias as its DC path | fd-shifted dark rows settled at ss_hot, but in an operating point with azhold low the diode left the held node some 0.1 V below ibias (reset loop margin 90 against 85 degrees) and the row time grew by 70 ns at tt |
| the same, DC path through an nfet with its gate on its source | the first row after the operating point still moved by 0.32 mV at ss_hot with the rows closer, and the 4 us row by 0.25 mV at tt |

Neither was kept.

## Noise in electrons

The electron row (review_noise_electrons, at most 3 e- at 4 us on the noise
bench's measured fd) was met on the first run of the smaller fd: 2.11 to
2.42 e- over the corners, with fd at 15.1 to 17.2 fF (whole run of this
version, core extracted). The noise in volts rose from 17.8..22.9 uV to
19.6..25.0 uV, mostly Mcs's flicker on a quarter of the gate area, and the
pixel's share of the power from 31 to 41 %. The sink's output units are now
54 to 56 % of the power and the lever toward 2 e-. The reference's share
(2.9 to 5.3 %) splits into 2.1 to 3.7 % through vbp and 0.8 to 1.6 % through
the cascode's gate bias vcn; the open reference switch gives under 1e-5 %.

## CI time against commit 126205e

Both runs were made on this session's host, an 8-core AMD EPYC virtual
machine, with `make signoff` printing each configuration's CPU time.

| Run | Whole column, wall | Whole column, CPU (user + system) | Load beside it |
|---|---|---|---|
| commit 126205e, `make signoff`, start of the session | 1243 s | 121.6 min | other simulations, load 10 to 16 |
| this version (commit e03603d), `bash .ci/run` on a clean clone, end of the session | 1374 s | 130.0 min | two simulations of another bench for its first minutes, load 2 to 11 |
| the same design (commit 7bc8ad4, documents only after e03603d), a second clean clone | 1290 s | 138.8 min | none |

This version takes 107 to 114 % of commit 126205e's CPU time (the two runs of
the same design differ by 7 %), against the aim of
60 %, so the aim is not met and stays in signoff/pending. The levers that were
tried cut little: KLU in the sequenced decks (about a tenth of each run),
starting guesses and shorter sweeps in the headroom bench, a shorter start-up
bench and the opening of Mrst at 20 ns in the dark bench's opening deck. What
grew against them is the model bench, which now steps at 0.5 ns around each
opening of Mrst so that the frozen fd on the smaller fd is read to 0.005 mV
(131 to 191 CPU-s a corner on this host), and the sequenced
benches' rows on the smaller fd.

The levers were measured bench by bench on the design before the sink
changed (``signoff sim`` at tt and ss_cold, each before and after pair run side
by side, CPU seconds): dark 558 to 407 and 588 to 468, headroom 127 to 31 and
170 to 26, startup 42 to 26 and 56 to 29, linearity 162 to 135 and 180 to
171, swing 169 to 154 and 151 to 139, ratio 88 to 78 and 71 to 65. No row
moved by more than a few thousandths of its margin (sink_ro_mohm at ss_cold,
54.81 to 54.70 MOhm). What was tried and dropped: the 31 openings of Mrst as
one deck of 30 sampled pixels (ngspice's setup grows with the square of the
instances, 494 s for 30, and with hs mode an 8-column transient still cost
more than 8 runs), gmin alone (the same time points), device bypass (the
column gain read 14.98 for 13.98), and shorter tails (darkmc at ss_cold
failed its own settling check).

The lever left is ngspice's step control. The 1 ns runs are not converged:
the default charge tolerance is larger than the charges that the pixel's
switches move, so the step never adapts at their edges, and the column gain
reads 0.84 % low at tt and 0.34 % at ss_cold against a 0.2 ns reference. With
``chgtol=1e-16`` and a 10 ns maximum step the gain lands within 3e-4 of the
reference with 0.56 to 0.85 of the time points, which would bring the whole
column to about 71 % of commit 126205e's CPU time on the design it was
measured on. Every figure moves by up to 0.8 % with it, so it needs a whole
run of its own and is not in this version. The wall time
is under the 30 minutes that the specification aims at on this host, but a
2-core host would take about 70 minutes for the whole of `.ci/run`.

The version with the 255 unselected rows ran on another host, an 8-core
Intel Xeon virtual machine at 2.0 GHz, where the whole column took 1296 s and
140.9 CPU-minutes in a clean-clone `bash .ci/run` of commit 667da4f with
nothing else running. On that host the column, ratio, linearity, dark and
headroom benches at tt of commit cb9a6c3 (the rows in, Mrs 1 um) and of
commit 2b82cbe, which carried one unselected row, ran side by side in 1544.8
and 1544.7 CPU-seconds (56 and 58 for column, 153 and 152 for ratio, 372 and
361 for linearity, 923 and 932 for dark, 40 and 43 for headroom). The rows
cost no CPU time on that host, and its figures are not comparable with those
above. Commit 126205e was not timed on it. An earlier clean-clone run of
commit cb9a6c3 on the same host read 225.1 CPU-minutes, with pytest and the
core's configuration also about twice as slow as in the later run, so the
host was loaded then and that time is not quoted. A second clean-clone run,
of commit 8f43410 (documents only after 667da4f), gave the same figures in
1432 s and 162.0 CPU-minutes on the same host, so runs of one design on it
differ by about 15 %.

## Time step at the opening of Mrst

On the smaller fd, a 1 ns maximum step leaves fd's frozen level 0.2 to 0.6 mV
off when Mrst opens (model bench's window deck at tt, core extracted: -0.264
mV at 1 ns against +0.218 mV at 0.1 ns, 50 ns after the opening). The model
bench now places a breakpoint every 0.5 ns from 25 ns before to 35 ns after
each opening and checks that every fall of rst lies inside them, which agrees
with the 0.1 ns reference within 0.005 mV. The other sequenced benches
(column, ratio, linearity, swing, darkmc and the dark rows) still step at
1 ns, which reads their gains about 0.7 % low at tt, 0.4 % at ss_cold and
0.2 % at ff_hot by the model bench's comparison, and both rows of the ratio
about equally. The model bench's guide and check can serve them too; that is
not built yet.

## Packets after the pedestal

Three posts failed on packets that had been placed for an earlier sink. A
whole `signoff run` of the working tree with the hold capacitor and a 50 nA
pedestal (core extracted) read 49.4 mV from the 250 ns row of the ratio bench
at ss_hot, against the 50 mV that its post asks for, and linearity rows that
reached only 360 mV of the swing at ff_hot. The first clean-clone run with the
60 nA pedestal and no hold capacitor (commit 79e91a1) then failed the swing
bench at ff_hot, where every large packet passed vrst + 0.4 V. The linearity
packets now step by 0.0436 fC, and the swing packets are 0.089 to 0.118 fC,
each placed from those runs' row levels so that one row at every corner ends
in the top 10 % of the swing. The ratio packet went back from 0.32 to 0.305 fC, which
gives 51 mV at ss_hot without the hold capacitor. The next clean-clone run
(commit e03603d) passed every post.

## The 255 unselected rows

colwire stood for the 255 unselected rows with one gmcell instance carrying
m=255. ngspice 45 passes an m on an X instance down to the lines of the
subcircuit, but a kit device, itself a subcircuit, takes it only when some X
line of the deck already calls that kit subcircuit with an m of its own. No
line of the column's decks did, so every bench simulated one unselected row,
2.1 fF on col where the array has 0.54 pF, and ngspice said nothing. In a deck
of a few lines the same instance read 255 times one row's admittance as soon
as one more line called a kit device with m, and one row's without it.

gmcell now gives each device the multiplier itself (m, and the kit's mult for
the mismatch of independent rows, from a parameter rows), and offrows
instantiates it with rows = 255. review_off_rows_capacitance holds the rows'
capacitance at vrst to 255 times one row's (``offrows``), and the planted
fault tests/faults/offrows_multiplier_dropped.patch, which is the netlist as
it was, fails it. With the rows in, the column bench read gain_1us 9.60 at
ss_hot and 11.63 at tt (core extracted, ``signoff sim`` without mismatch
samples), against 11.49 and 13.93 with one row.

### What a row adds to col

One unselected row's capacitance on col, from its 1 MHz admittance at
col = 0.3 V at tt (``offrows`` and a split of the same deck):

| Part | Capacitance |
|---|---|
| Mrs drain junction, Mrs 4 um wide | 1.34 fF |
| Mrs overlaps | 0.32 fF |
| Mrst and its dummy | 0.44 fF |
| Whole row, Mrs 4 um | 2.10 fF |
| Whole row, Mrs 2 um | 1.29 fF |
| Whole row, Mrs 1.5 um (kept) | 1.09 fF |
| Whole row, Mrs 1 um | 0.89 fF |

Mrs was 4 um wide to keep an earlier 12 by 1 um Mcs saturated at ss_cold
(Mcs at the edge of saturation at ss_cold). With the 6 by 0.5 um Mcs a
narrower one leaves enough margin. The variants below are the column bench at
ss_hot with its 0.116 fC packet and with 0.1 fC (about 5 mV on fd), at 1.62 V
and at 1.98 V, and the headroom bench at ss_cold, all with the core
extracted.

| Mrs | Rows on col, tt | Gain, 0.116 fC | Gain, 0.1 fC | At 1.98 V, 0.116 and 0.1 fC | Mcs margin, ss_cold | vcas high edge, ss_cold |
|---|---|---|---|---|---|---|
| 4 um | 536 fF | 9.60 | | | 0.115 V | 0.399 V |
| 2 um | 329 fF | 10.20 | 10.16 | 10.49, 10.44 | 0.092 V | 0.370 V |
| 1.5 um (kept) | 278 fF | 10.34 | 10.30 | 10.64, 10.59 | 0.080 V | 0.357 V |
| 1 um | 226 fF | 10.46 | 10.41 | 10.79, 10.73 | 0.065 V | 0.339 V |

A 1 um Mrs was tried first and ran through a whole CI run (commit cb9a6c3),
where every row held. It also limits the pixel's current: with fd 0.25 V
below its reset level, the pixel gives 5.1 uA more than the sink at ss_cold
with 1 um, 7.2 uA with 1.5 um and 9.0 uA with 2 um, where the 4 um pixel of
the one-row netlist gave 10.1 uA at 0.15 V (model bench, pixel curve against
fd, ss_cold). A 250 ns row needs 5.2 uA for the 0.4 V swing on the larger
Ctot, which the 1 um pixel cannot give at ss_cold at any fd drop that the
model bench sweeps (0.3 V), so the model's photon-transfer curve stopped
there. The 1.5 um pixel reaches the swing at 250 ns with 126 mV of fd drop at
ss_cold (101 mV with 2 um) and keeps 3 % of room on the 1 us gain at ss_hot
with the small packet, so it is kept. With the hard reset below, the kept
pixel reads 12.49, 12.49, 10.30 and 12.44 with 0.1 fC at tt, ss_cold, ss_hot
and ff_hot, and 10.65 and 10.59 with 0.116 and 0.1 fC at ss and 85 C with
1.98 V (``column`` with each packet, core extracted).

Other levers were weighed and not taken. The column line's 500 fF is the
array's estimate and stays. A larger sink current lowers the sink's output
resistance in proportion, and that row is already missed (4.1 MOhm at
ss_hot). A narrower Mrst saves about 0.1 fF a row and moves the reset
injection that the dummy balances.

The larger Ctot eases the 4 us losses, since the column's conductance and
the col to fd coupling take a smaller share of it: the model's loss at 4 us is
4.2 to 5.0 % against 4.5 to 5.5 % before. The gain ratio reads 14.00 to
15.90 and the nonlinearity 2.20 to 3.00 % (whole CI run of commit 667da4f).
The packets of the ratio, linearity and swing benches were placed again from
runs at every corner.

### Start-up with the rows

The rows broke reset_startup, which the one-row netlist met with 20 % to
spare. With Mrs at 1 um the startup bench read 412 ns at tt, 445 ns at
ss_cold, 412 ns at ss_hot and 378 ns at ff_hot. The slowest case starts with
col and fd at vdd. The sink's 2.5 uA must pull col from the supply down to
fd's reset level, 1.1 V at ss_cold, and fd stays at vdd for the first 200 ns,
until col is low enough for Mrst to conduct. col carries 0.82 pF in Reset at
ss_cold (64 fF of core, 516 fF of column line and 241 fF of rows, ``.ac`` at
0.7 V), where the one-row netlist had about 0.58 pF. A narrower Mrs would take
back at most 60 fF and leave Mcs out of saturation at ss_cold, and a larger
sink current is ruled out as above, so no change of size holds the row.

The sequencer now keeps the clamp closed through the first clock of Reset.
In that clock rst is already high and col sits at vrst, so fd is pulled to
vrst too (a hard reset), and the reset loop starts from the same state
whatever col and fd were left in. The startup bench drives the clamp the same
way and reads 252 to 331 ns (ss_cold, ss_hot), with col starting at 0 V now
the slowest case. During that clock vrst carries the selected pixel's current
with fd at vrst, 5.9 uA a column at ss_cold, 12.6 uA at ss_hot, 23 uA at tt
and 47 uA at ff_hot (the startup bench's six columns with i(vrst) saved, in a
copy), where Hold draws 0 to 1.3 uA a column. The loop still has more than
240 ns of the 400 ns after the hard reset, and the end of Reset, which sets
the dark level, is unchanged.

### Operating point of the model bench's rows

The model bench's rows deck then found no operating point at ss_cold with the
default solver: gmin stepping, source stepping and the transient operating
point all failed (whole run of the working tree). It converges at once on KLU,
which the other sequenced benches already used.

### Noise with the rows

The noise bench's rest, the part that no transistor of the column claims,
rose from about 1 % of the 4 us noise power to 5.2 % at ss_hot (25.7 uV in
all, 2.51 e-, whole CI run of commit 667da4f). It is the column line's
800 Ohm. Its noise divides onto col through the rows' capacitance, which the
bench places at the selected pixel's end of the line, and rises with
frequency at fd in step with the weighting's fall, so its share grows with
the square of that capacitance. With the two wire resistors at 1 Ohm in a copy with the
1 um Mrs, the rest read 1.6 uV (0.4 %) against 5.9 uV, and the noise
25.05 uV, 2.47 e- (``noise``, ss_hot).
