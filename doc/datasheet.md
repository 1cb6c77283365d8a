# discas datasheet

discas is the readout column of a SKY130 low-light image sensor that samples
in the charge domain. Each pixel holds a PMOS transconductor (a Gm cell)
whose gate is the floating diffusion (fd). During a row read the selected
pixel's current, less the column sink's, is integrated on a 2 pF capacitor
for a charging period Tch, first for the reset level on Cr and then, after
the charge transfer, for the signal level on Cs. The correlated double sample
Vs - Vr therefore grows as gm·Tch/C, and the pixel's gain is set by Tch
alone: about 3.5 at 250 ns, 12.6 at 1 us and 48 at 4 us at the typical corner.
There is no trim, so every gain below is raw. Two PMOS followers drive the
held levels into the ADC.

The technique follows Ge and Theuwissen, *A 0.5 e- Temporal Noise CMOS Image
Sensor With Gm-Cell-Based Pixel and Period-Controlled Variable Conversion
Gain* (IEEE Trans. Electron Devices, 2017), Sections II and III.

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────┐
       │ gmcell (selected row; 255 more rows on col)   │
  fd ─┤ Mcs  pfet_01v8 6/0.5, fd near 16 fF            │
  rs ─┤ Mrs  pfet_01v8 1.5/0.5 cascode (vcas)          │
       │                                               │
 col ──┴──┬── Mrst nfet_01v8_lvt 0.6/0.5 (rst) ── fd, dummy nfet_01v8_lvt on rst_b
          │ ─────────────────── colcore (drawn) ──────────────────────
          ├── sink: weak-inversion nfet cascode, 2.5 uA from ibias = 1 uA
          │         az ── output gates (held) ── azhold ── reference
          │         az ── pedestal, 60 nA from col in the Zero
          ├── shbank: TG(shr) ── Cr 2 pF    TG(shs) ── Cs 2 pF
          │           TG(caprst) ── vrst
          cr ── buffer (pfet_01v8_lvt follower) ── vr_out ── ADC
          cs ── buffer (pfet_01v8_lvt follower) ── vs_out ── ADC

 clk 40 MHz, start, tch[7:0] ── row_sequencer ── rst, tg, caprst, shr, shs, az, azhold, busy
```

The IP has three parts. The pixel (gmcell) is one per row and stays a
schematic here. The column core (colcore) holds the sink with its Zero
switches, the sample-and-hold bank and both followers and is drawn as a strip
of 19.8 by 355.2 um, two pixel pitches wide. The row sequencer is
synthesisable SystemVerilog and goes through the kit's stock OpenROAD flow.

![colcore layout](colcore_layout.png)

From the array end the strip holds the sink (seven 16 by 2.5 um units in one
row between dummies, under a vss plate, with az and its half-size dummy, the
reference switch and its dummy, two inverters and the pedestal beside it,
under a vss sheet), the switches
(shr and shs drawn as mirror images), Cr and Cs as four 0.5 pF MIM units each
in the order R S S R R S S R with a dummy unit at each end and a shield
between units, and the two followers, mirrored, each in its own n-well. The
core passes DRC in KLayout and Magic with zero errors and matches its
schematic in netgen. The held gates (ng) carry 29.2 fF of wiring, of which
0.082 fF to col, 0.031 fF to az and 0.065 fF each to azhold and azhold_b,
which balance when the gates rejoin their reference. vbp crosses the switch
row under a vss shield, away from caprst.

## Pins

Column (cells/column.spice holds the selected pixel, the 255 unselected rows,
the column line and the core):

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for pixel and core |
| ibias | current in | 1 uA from vdd | sets the sink (2.5 uA) and the followers (20 uA each) |
| vrst | in | 0.3 V, source of 200 Ohm or less | clamp and integration start level of col; sinks the selected pixel's current, 6 to 47 uA, in the first clock of Reset |
| vcas | in | 0.25 V | row-select cascode gate of the selected row (vdd for unselected rows) |
| rst, rst_b | in, row line | 0 / vdd | reset of the selected row and its complement for the injection dummy |
| tg | in, row line | 0 / vdd | transfer gate of the selected row |
| caprst, shr, shs | in | 0 / vdd | clamp of col to vrst, sample switches of Cr and Cs |
| az | in | 0 / vdd | Zero: ties col to the sink's output gates |
| azhold | in | 0 / vdd | takes the sink's output gates off their reference, high from the Gap after Reset until Hold |
| fd | analog | about 0.51 to 1.10 V after reset | floating diffusion of the selected pixel |
| col | analog | vrst to vrst + 0.4 V while integrating | column line |
| vr_out, vs_out | out | vrst + 0.26 to 0.62 V at a dark row | buffered reset and signal levels |

Row sequencer (rtl/row_sequencer.sv):

| Pin | Direction | Function |
|---|---|---|
| clk | in | 40 MHz row clock |
| rst_n | in | asynchronous reset, active low; all outputs known from the first clock |
| start | in | starts a row when taken in Hold, ignored elsewhere |
| tch[7:0] | in | charging period in clocks, 4 to 255; a count below 4 is taken as 4 |
| rst, tg, caprst, shr, shs, az, azhold | out | switch controls, each straight from a flop |
| busy | out | high from Reset to the last gap of a row |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| ibias | | 1 uA | |
| vrst | | 0.3 V | |
| vcas | | 0.25 V | |
| Clock | | 40 MHz | |
| Tch | 100 ns | | 6.375 us |
| ADC load on each output | | 1 kOhm and 2 pF | |

The figures hold at vcas = 0.25 V. The headroom bench's window, 0.149 to 0.357
V over the corners, is where Mcs and Mrs keep a saturation margin. It is not
an operating range: toward its high end Mcs nears the edge of saturation, and
at 0.357 V at ss_cold the 1 us gain reads 8.36, below 10, against 12.56 at
0.25 V. At its low end, 0.149 V at ff_hot, the 1 us gain reads 12.55 against
12.51 (column bench with vcas moved, signoff sim of commit fd046b4, core
extracted; the 0.25 V figures are from the whole run of 667da4f). The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high),
ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low).

## Row timing

One clock is 25 ns and a row is 55 + 2·tch clocks from Reset to the last
gap: 3.375 us at Tch = 1 us and 9.375 us at 4 us. Integration starts when
caprst falls and ends when the sample switch opens, so both windows are tch
clocks long, and they start tch + 21 clocks apart.

![row timing](row_timing.png)

| Phase | Clocks | rst | az | azhold | tg | caprst | shr | shs | What happens |
|---|---|---|---|---|---|---|---|---|---|
| Reset | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | the clamp still holds col at vrst, and Mrst pulls fd there too |
| | 15 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | Mrst closes the loop and fd settles where the pixel current equals the sink's |
| Gap | 2 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | Mrst turns fully off; the sink's output gates leave their reference |
| Zero | 10 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | col drives the output gates until the sink carries exactly the pixel's current |
| Gap | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | the gates hold the Zero level |
| Clamp r | 4 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | col and Cr go to vrst |
| Integrate r | tch | 0 | 0 | 1 | 0 | 0 | 1 | 0 | reset level integrates on Cr |
| Gap | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | Cr holds |
| Clamp s | 4 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | col and Cs at vrst |
| Transfer | 12 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | the packet moves to fd while col is held |
| Settle | 4 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | fd settles after tg falls |
| Integrate s | tch | 0 | 0 | 1 | 0 | 0 | 0 | 1 | signal level integrates on Cs |
| Gap | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | Cs holds |
| Hold | 1 or more | 0 | 0 | 0 | 0 | 1 | 0 | 0 | both levels held for the ADC; the gates rejoin their reference |

A start is taken only in Hold after at least one Hold clock. The row time
below is the opening of shs plus the followers' settling within 1 mV.

The clamp opens one clock into Reset. In that clock col is held at vrst while
Mrst is already on, so fd goes to vrst as well, and the reset loop starts from
the same state whatever the previous row or power-up left on col and fd. With
the 255 unselected rows on col, the sink's 2.5 uA alone would need more than
the 400 ns of Reset to bring col down from the supply. vrst carries the
selected pixel's current during that clock, 6 uA a column at ss_cold and up
to 47 uA at ff_hot.

The Zero is what sets the dark level. When Mrst opens it leaves an error on
fd (its injection less the dummy's, their threshold mismatch and the reset
noise), and the pixel's current then differs from the sink's by gm times that
error. Without the Zero both windows integrate that difference, and at
4 us it reaches the held levels about 60 times over. During Zero, az ties col
to the gates of the sink's five output units, so col settles where the sink
carries exactly what the pixel carries at the frozen fd, and the gates hold
that level through both windows. What is left on the dark levels is the
column's own error: the charge that az leaves on the gates (a half-size dummy
takes most of it back), the noise sampled on the gates when az opens, and fd
drifting between the windows. The gates stay off their reference while the
windows integrate, so the reference's noise does not reach the held levels.

On the 16 fF fd the bench transfer gate's own charge moves fd by -1.0 to
-1.6 mV in an empty transfer, and the 4 us gain carries that onto a dark
row's Vs, which would take col below the sink's knee. A pedestal keeps it
clear. A mirror of the reference units takes 60 nA from col through a switch
on az, during the Zero only, so the Zero leaves the held sink carrying 60 nA
less than the pixel and col rises by that current in both windows. Both held
levels sit higher by the same amount, about 70 to 85 mV at 4 us, and it
cancels in Vs - Vr. The pedestal follows ibias and Ctot, not the pixel.

## Electrical characteristics

Over the four corners, with the conditions above. The gain is the
specification's figure, Vs - Vr at the ADC loads divided by the row's own fd
step; the dark-referenced gain takes a dark row's output and step off first.
"Extracted" means the core extracted from its layout by Magic (capacitance
only), with the pixel, the unselected rows and the column line as schematics
with estimated wire loads. "Model" means discas/model.py with its parameters
from the model bench's block simulations at that corner. Every figure comes
from one `bash .ci/run` on a clean clone of commit 667da4f (both
configurations with gmin at 1e-15), and the model curves from `make curves`
of the same commit (doc/model_curves.csv).

| Parameter | Min | Typ (tt) | Max | Unit | Source, bench |
|---|---|---|---|---|---|
| Gain at Tch = 250 ns | 2.77 | 3.45 | 3.45 | V/V | extracted, ratio |
| Gain at Tch = 1 us | 10.34 | 12.58 | 12.58 | V/V | extracted, column |
| Gain at Tch = 1 us, dark-referenced | 9.81 | 12.20 | 12.51 | V/V | extracted, column |
| Gain at Tch = 4 us | 44.0 | 48.4 | 53.2 | V/V | extracted, ratio |
| Gain ratio, 4 us against 250 ns | 14.00 | 14.00 | 15.90 | V/V | extracted, ratio |
| Gain ratio, dark-referenced | 14.31 | 14.31 | 14.92 | V/V | extracted, ratio |
| Black level at Tch = 1 us | 0.0 | 2.6 | 3.5 | mV | extracted, column |
| Black level at Tch = 4 us | 1.2 | 2.2 | 24.5 | mV | extracted, ratio |
| Gain sigma over mean at 1 us, 30 mismatch samples | | 2.36 | | % | extracted, column |
| Nonlinearity at 1 us over 0.4 V, best-fit line | 2.20 | 2.74 | 3.00 | % of full scale | extracted, linearity |
| Gain change from half to full swing at 4 us | -1.92 | -1.92 | 2.51 | % | extracted, swing |
| Output swing above vrst | 0.4 | | | V | extracted, swing |
| Full CDS row at Tch = 1 us, settled within 1 mV | 3.334 | 3.341 | 3.343 | us | extracted, column |
| Full CDS row at Tch = 4 us, settled within 1 mV | 9.334 | 9.341 | 9.343 | us | extracted, ratio |
| Input-referred noise at Tch = 4 us | 20.1 | 22.6 | 25.7 | uV rms at fd | extracted, noise (estimate from .noise) |
| Input-referred noise at Tch = 4 us | 2.25 | 2.27 | 2.51 | e- rms | extracted, noise (estimate from .noise) |
| fd capacitance | 15.2 | 16.1 | 17.9 | fF | extracted, noise (.ac admittance) |
| Conversion gain on fd | 8.93 | 9.94 | 10.53 | uV/e- | extracted, noise |
| fd reset noise of the closed loop | 428 | 487 | 552 | uV rms | extracted, noise |
| Noise sampled on the held gates | 84 | 93 | 103 | uV rms | extracted, dark |
| Dark Vr less vrst at 4 us, pixel near or far on the row line | 77.4 | 82.1 | 100.0 | mV | extracted, dark |
| Dark Vr and Vs less vrst at 4 us with 3 sigma of fd and gate shifts | -12.8 | | 120.2 | mV | extracted, dark |
| Dark Vr less vrst at 4 us, 3 sigma about the mean of 30 samples | 72.0 | | 93.4 | mV | extracted, darkmc |
| Dark Vr less vrst at 1 us | 16.4 | 18.5 | 18.5 | mV | extracted, column |
| Dark Vr per mV of fd shift before the Zero, 4 us | -0.46 | -0.28 | -0.28 | mV/mV | extracted, dark |
| Lit gain change at 4 us with fd moved by 3 sigma | -2.16 | 2.50 | 2.66 | % | extracted, dark |
| Supply power over a sequenced 1 us row | 0.086 | 0.102 | 0.119 | mW | extracted, column |
| Reset loop phase margin | 88.5 | 88.7 | 88.7 | deg | extracted, loop |
| Reset loop unity-gain frequency | 5.94 | 7.07 | 7.59 | MHz | extracted, loop |
| Zero loop phase margin | 68.0 | 71.6 | 72.7 | deg | extracted, zloop |
| Zero loop unity-gain frequency | 4.36 | 5.18 | 5.78 | MHz | extracted, zloop |
| Reset start-up from the worst fd and col states | 252 | 276 | 331 | ns | extracted, startup |
| Sink output resistance at col = 0.25 V | 4.1 | 7.1 | 16.2 | MOhm | schematic sink, headroom |
| Mrst overdrive in Reset | 0.28 | 0.37 | 0.44 | V | extracted, headroom |
| Capacitance of the 255 unselected rows on col at vrst | 258 | 278 | 306 | fF | schematic, offrows |
| Conductance of the 255 unselected rows, col from 0.25 to 1.2 V | | | 0.82 | nS | schematic, headroom |
| Model against transistors, worst of 250 ns, 1 us, 4 us | 0.26 | 0.37 | 0.94 | % | model and extracted, model |
| Core area (19.8 by 355.2 um) | | 7033 | | um2 | layout |
| Sequencer worst setup slack, slow and fast corners, 5 % derate | | 7.90 | | ns | flow |
| Sequencer worst hold slack, slow and fast corners, 5 % derate | | 0.239 | | ns | flow |

The specification's limits on these figures, and where each is checked, are
in the README's results table. The noise is an estimate from .noise, since
ngspice has no periodic noise analysis: the input-referred spectrum at fd at
the integration bias, with the sink's gates held at the Zero level, is
weighted by the sinc and CDS transfer below. At tt the sink's output units
give 52 % of its power, the pixel 39 %, the sink's reference 4.1 % (2.9 %
through vbp and 1.1 % through the cascode's gate bias vcn; the open reference
switch gives almost none) and the rest 4.1 %. The rest is almost all the
column line's 800 Ohm, whose noise reaches col through the unselected rows'
capacitance at the selected pixel's end of the line.

The black level is the dark row's CDS output that its own fd step does not
explain. It is fd drooping between the two windows by the kit's junction
leakage: 1.2 to 2.2 mV at 4 us at tt and ss_cold, and 18 and 24 mV at ss_hot
and ff_hot, where fd droops by about 80 uV/us. The gain on the specification's
definition carries it, so at 4 us and 85 C that gain reads about 11 % above
the dark-referenced one for the ratio bench's small packet. The ratio is read
with the ratio bench's packets, 0.34 fC at 250 ns and 0.0725 fC at 4 us. At 85
C the black level adds to the 4 us output, so a smaller 4 us packet reads a
higher ratio on the specification's figure, and a smaller 250 ns packet reads
a lower 250 ns gain, as Mcs's mean gm over a smaller fd step is nearer its
small-signal gm. With 0.04 fC at both periods the ratio is above the limit of
18.4: 19.35 at ss_hot and 19.94 at ff_hot, against 15.86 at tt and 15.64 at
ss_cold (ratio bench with the packets changed, signoff sim of commit fd046b4,
core extracted; its 250 ns row then gives 4 mV of output, under the bench's
own floor of 50 mV). Before the benches set gmin to 1e-15, ngspice's default
gmin across fd's four junctions made most of the black level at every corner,
not the leakage.

The sequencer has 174 cells after synthesis (28 flops) on a die of 5861 um2
after the stock flow on sky130hd, with no routing or antenna violation. It is
timed with the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries.

## Curves

The curves come from `make curves`: the model bench at every corner with the
core extracted, then the model's sweeps (doc/model_curves.csv holds their
figures). The model agrees with the extracted column's sequenced rows
within 0.94 % at 250 ns, 1 us and 4 us at every corner of that run.

### Gain against Tch

![gain against Tch](gain_vs_tch.png)

The lines are the model's signal gain at each corner, the dots the extracted
column's rows at 250 ns, 1 us and 4 us (Vs - Vr over the row's own fd step)
and the rings the model's prediction of the same figure. The gain follows
gm·(Tch + d)·Asf/Ctot at short Tch and bends below it as the column
conductance and the col to fd coupling take their share at long Tch.

| Corner | gm | Ctot | Asf | d | Column conductance (sink, pixel) | Held gates | Cc in the windows | Cfd | fd droop |
|---|---|---|---|---|---|---|---|---|---|
| tt | 38.4 uS | 3.01 pF | 0.966 | -0.1 ns | 8.9 nS (6.4, 2.5) | 28 nS | 0.0117 fF | 16.1 fF | 0.4 uV/us |
| ss_cold | 42.4 uS | 3.28 pF | 0.967 | +0.8 ns | 11.3 nS (5.7, 5.6) | 27 nS | 0.0149 fF | 17.9 fF | 0.1 uV/us |
| ss_hot | 33.4 uS | 3.35 pF | 0.966 | -0.7 ns | 12.8 nS (10.1, 3.1) | 40 nS | 0.0103 fF | 15.6 fF | 77.7 uV/us |
| ff_hot | 34.2 uS | 2.78 pF | 0.964 | -2.0 ns | 12.2 nS (9.7, 2.2) | 41 nS | 0.0085 fF | 15.3 fF | 80.2 uV/us |

Parameters of the model at each corner (model bench of the same run, core
extracted). Ctot is the charge integrated per volt of col, from a ramp of a
known current, and holds the 255 unselected rows' 0.26 to 0.31 pF. The held gates follow col through the output units'
gate-drain capacitance while az is open, which the model carries as a
current against col (the conductance over col = 0.3 to 0.5 V is given). fd
droops between the windows by the kit's junction leakage, which at 85 C makes
most of the 4 us black level; with gmin at 1e-15 nothing else draws on it.

The column takes its share of the 4 us gain as follows (model, each term's
own loss on its conductance over the 4 us lit row's range of col, and the
coupling as gm·Cc/Cfd):

| Corner | Held gates | Sink | Selected pixel | Off rows | Coupling | Sum | Model's whole loss |
|---|---|---|---|---|---|---|---|
| tt | 1.83 % | 0.42 % | 0.17 % | 0.0045 % | 1.82 % | 4.25 % | 4.17 % |
| ss_cold | 1.60 % | 0.35 % | 0.34 % | 0.0008 % | 2.12 % | 4.41 % | 4.33 % |
| ss_hot | 2.35 % | 0.60 % | 0.18 % | 0.0008 % | 1.30 % | 4.43 % | 4.33 % |
| ff_hot | 2.90 % | 0.70 % | 0.16 % | 0.0196 % | 1.36 % | 5.13 % | 5.03 % |

The held gates and the col to fd coupling are the two terms that matter. The
ratio also carries the pixel's expansion: the 250 ns row needs a 17 to 20 mV
fd step for 50 mV of output, and Mcs's mean gm over that step is 9 to 15 %
above its small-signal gm, against 1 to 4 % for the 4 us row's smaller step
at tt and ss_cold (at the hot corners the 4 us figure also holds the black
level).

| Corner | Black level at 250 ns | at 1 us | at 4 us | Dark Vr less vrst at 4 us | Expansion at 250 ns | at 4 us |
|---|---|---|---|---|---|---|
| tt | 0.3 mV | 0.6 mV | 2.2 mV | 82 mV | 13.3 % | 3.9 % |
| ss_cold | 0.2 mV | 0.4 mV | 1.2 mV | 78 mV | 9.2 % | 1.1 % |
| ss_hot | 0.2 mV | 1.5 mV | 18.1 mV | 79 mV | 14.7 % | 20.0 % |
| ff_hot | 0.4 mV | 2.2 mV | 24.4 mV | 99 mV | 13.7 % | 18.6 % |

The black level is a dark row's CDS output less what its own fd step gives,
from the model bench's transistor rows at 250 ns, 1 us and 4 us. The dark Vr
at 4 us holds the pedestal, about 70 to 85 mV of it. The gain on the
specification's definition, (Vs - Vr) over a row's own fd step, carries it,
so a small packet reads a higher gain at 4 us than the signal gain above.

### Sinc and CDS transfer

![sinc and CDS transfer](sinc_cds.png)

A row responds to a tone at fd as |sinc(π f Tch)·2 sin(π f T0)|, with T0 =
Tch + 21 clocks. Each window averages over Tch, which puts notches at
multiples of 1/Tch, and the difference of the two windows removes the fd
level and its low-frequency noise.

### Noise against Tch

![noise against Tch](noise_vs_tch.png)

The noise falls as Tch grows, since each window averages the pixel's and
the sink's current noise over a longer time. It falls a little slower than
1/sqrt(Tch) at long Tch, where flicker noise, which the CDS difference only
partly removes, has a larger share. The resistors take a larger share at
short Tch: 36 % of the noise power at 250 ns at tt and 43 % at ss_hot, against
3 to 4 % at 4 us (model). At 4 us that share is almost all the column line's
800 Ohm, whose noise reaches col through the unselected rows' capacitance
(design notes, The 255 unselected rows). In electrons it is the noise at fd
divided by the conversion gain on fd.

| Corner | Tch = 250 ns | Tch = 1 us | Tch = 4 us |
|---|---|---|---|
| tt | 106.8 uV, 10.74 e- | 43.0 uV, 4.32 e- | 22.7 uV, 2.28 e- |
| ss_cold | 94.8 uV, 10.59 e- | 38.1 uV, 4.25 e- | 20.1 uV, 2.25 e- |
| ss_hot | 131.0 uV, 12.76 e- | 50.6 uV, 4.93 e- | 25.7 uV, 2.50 e- |
| ff_hot | 120.7 uV, 11.49 e- | 48.6 uV, 4.63 e- | 25.4 uV, 2.42 e- |

Input-referred rms noise at fd (model, estimate from .noise spectra of the
column with the sink's gates held at the Zero level, interpolated on the
model's grid of Tch). At 4 us and tt the pixel gives 14.2 uV and the sink's
output units 16.4 uV of the 22.6 uV (noise bench).

### Photon transfer

![photon transfer](photon_transfer.png)

Signal, shot noise and read noise at the output against the electrons
collected on fd, at tt. The row saturates where the held signal reaches the
0.4 V swing, so a longer Tch trades full well for a lower read noise in
electrons.

| Tch | Small-signal gain | At the output | Read noise | Full well | Dynamic range |
|---|---|---|---|---|---|
| 250 ns | 3.07 | 30.5 uV/e- | 10.7 e- | 8,067 e- | 57.5 dB |
| 1 us | 12.2 | 121.0 uV/e- | 4.3 e- | 2,743 e- | 56.0 dB |
| 4 us | 47.1 | 469 uV/e- | 2.3 e- | 795 e- | 50.9 dB |

Photon-transfer figures at tt (model). The full well counts the electrons
that bring the held signal to the swing, with the pixel's gm against fd.
The reset noise on fd also moves the pixel's gm from row to row, a gain
noise that grows with the signal; the photon-transfer curves carry it
(doc/model_gain_noise.csv, generated from the same run):

| Tch | Gain noise from reset noise | Against shot noise at full well | Equal to shot noise at |
|---|---|---|---|
| 250 ns | 0.08 to 0.59 % rms | 0.10 to 0.53 | 29,000 to 1,540,000 e- |
| 1 us | 0.49 to 0.63 % rms | 0.28 to 0.33 | 25,000 to 41,000 e- |
| 4 us | 0.53 to 0.63 % rms | 0.16 to 0.18 | 25,000 to 36,000 e- |

The range is over the four corners. The gain noise equals the shot noise
only above the full well at every Tch, so it never sets the noise floor. At
250 ns and ss_cold the full swing takes 126 mV of fd, where the pixel's
current has flattened, so its gm hardly moves with the reset noise there.

### Linearity

![linearity](linearity.png)

The model's transfer at 1 us over the swing bends by 2.3 to 2.9 % of full
scale from its best-fit line, from the pixel's gm against fd, which grows as
fd falls. The extracted column's linearity bench, with its rows evenly spaced
in fd step over the swing, is given under Electrical characteristics.

## Requirements on the pixel array

The figures above hold with the parts of the array that the benches model.

| Item | Requirement |
|---|---|
| col to fd coupling Cc | at most 0.034 fF; the gain ratio reaches its lower limit of 13.6 at 0.034 fF at tt and 0.045 fF at ss_cold (model, 0.14 and 0.11 fF at the hot corners), so the drawn pixel's budget of 0.03 fF fits; the benches carry 0.01 fF plus the pixel's own (0.008 to 0.015 fF in all over the windows). On the 16 fF fd each 0.01 fF costs about 1.6 % of the 4 us gain |
| Column line | 800 Ohm and 500 fF for 256 rows at 10 um; the 1 us gain falls as 1/Ctot, so every 0.1 pF above this costs about 3 % of it, and ss_hot has 3.4 % to spare |
| rst and rst_b row lines | driven by cells like sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, through at most 1 kOhm and 1 pF; the reset injection and the dark level were set with these edges at both ends of the line |
| tg row line | driven like sky130_fd_sc_hd__buf_4 through 1 kOhm and 1 pF |
| vcas | 0.25 V |
| fd capacitance | 15 to 18 fF, as gmcell's Mcs of 6 by 0.5 um gives with the reset pair and the bench transfer gate; a larger fd lowers the conversion gain, a smaller one raises the gain shift that the frozen error on fd causes (review_dark_gain_shift, 2.7 % at worst against 4 %) and the transfer gate's step on the dark Vs |
| Unselected rows | 255, with rs at vdd, rst low and fd at a reset level; together they add 0.26 to 0.31 pF and at most 0.82 nS to col, which Ctot and the column conductance above include |

## Known limits

The sink's output resistance at col = 0.25 V is 4.1 to 16.2 MOhm against the
design review's 200 MOhm (headroom, schematic sink), since the units' drains
sit at 0.19 V for the gain ratio; the model carries it as the column
conductance, and the row stands in signoff/pending with the attempts and the
analysis in the design notes. When the sink's gates rejoin their reference in
Hold, both held outputs move together for about 300 ns, while Vs - Vr moves by
a few uV, so the benches read a row 300 ns later than the sequencer needs; an
ADC that samples the two outputs at once does not see it. The reset noise on
fd moves the pixel's gm from row to row by up to 0.63 % rms, which the
photon-transfer curves carry.
