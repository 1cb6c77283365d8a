# discas datasheet

discas is the readout column of a SKY130 low-light image sensor that samples
in the charge domain. Each pixel holds a PMOS transconductor (a Gm cell)
whose gate is the floating diffusion (fd). During a row read the selected
pixel's current, less the column sink's, is integrated on a 2 pF capacitor
for a charging period Tch, first for the reset level on Cr and then, after
the charge transfer, for the signal level on Cs. The correlated double sample
Vs - Vr therefore grows as gm·Tch/C, and the pixel's gain is set by Tch
alone: about 3.8 at 250 ns, 14 at 1 us and 53 at 4 us at the typical corner.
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
  rs ─┤ Mrs  pfet_01v8 4/0.5 cascode (vcas)            │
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
| vrst | in | 0.3 V, source of 200 Ohm or less | clamp and integration start level of col |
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
| vcas | 0.061 V | 0.25 V | 0.404 V |
| Clock | | 40 MHz | |
| Tch | 100 ns | | 6.375 us |
| ADC load on each output | | 1 kOhm and 2 pF | |

The vcas range is the window that keeps Mcs saturated while integrating and
Mrs saturated in Reset at every corner (headroom bench). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high), ss_hot
(1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low).

## Row timing

One clock is 25 ns and a row is 55 + 2·tch clocks from Reset to the last
gap: 3.375 us at Tch = 1 us and 9.375 us at 4 us. Integration starts when
caprst falls and ends when the sample switch opens, so both windows are tch
clocks long, and they start tch + 21 clocks apart.

![row timing](row_timing.png)

| Phase | Clocks | rst | az | azhold | tg | caprst | shr | shs | What happens |
|---|---|---|---|---|---|---|---|---|---|
| Reset | 16 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | Mrst closes the loop and fd settles where the pixel current equals the sink's |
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
levels sit higher by the same amount, about 80 to 100 mV at 4 us, and it
cancels in Vs - Vr. The pedestal follows ibias and Ctot, not the pixel.

## Electrical characteristics

Over the four corners, with the conditions above. The gain is the
specification's figure, Vs - Vr at the ADC loads divided by the row's own fd
step; the dark-referenced gain takes a dark row's output and step off first.
"Extracted" means the core extracted from its layout by Magic (capacitance
only), with the pixel, the unselected rows and the column line as schematics
with estimated wire loads. "Model" means discas/model.py with its parameters
from the model bench's block simulations at that corner. Every figure comes
from one `bash .ci/run` on a clean clone of commit e03603d (both
configurations with gmin at 1e-15), and the model curves from the same run's
model bench (doc/model_curves.csv).

| Parameter | Min | Typ (tt) | Max | Unit | Source, bench |
|---|---|---|---|---|---|
| Gain at Tch = 250 ns | 3.04 | 3.78 | 3.83 | V/V | extracted, ratio |
| Gain at Tch = 1 us | 11.49 | 13.93 | 14.11 | V/V | extracted, column |
| Gain at Tch = 1 us, dark-referenced | 10.91 | 13.51 | 13.97 | V/V | extracted, column |
| Gain at Tch = 4 us | 48.8 | 53.4 | 58.7 | V/V | extracted, ratio |
| Gain ratio, 4 us against 250 ns | 14.07 | 14.14 | 16.04 | V/V | extracted, ratio |
| Gain ratio, dark-referenced | 14.30 | 14.49 | 15.10 | V/V | extracted, ratio |
| Black level at Tch = 1 us | -0.9 | 2.9 | 3.9 | mV | extracted, column |
| Black level at Tch = 4 us | 1.6 | 2.5 | 27.2 | mV | extracted, ratio |
| Gain sigma over mean at 1 us, 30 mismatch samples | | 2.15 | | % | extracted, column |
| Nonlinearity at 1 us over 0.4 V, best-fit line | 2.06 | 2.65 | 2.96 | % of full scale | extracted, linearity |
| Gain change from half to full swing at 4 us | -1.88 | -1.79 | 3.31 | % | extracted, swing |
| Output swing above vrst | 0.4 | | | V | extracted, swing |
| Full CDS row at Tch = 1 us, settled within 1 mV | 3.334 | 3.341 | 3.343 | us | extracted, column |
| Full CDS row at Tch = 4 us, settled within 1 mV | 9.334 | 9.341 | 9.343 | us | extracted, ratio |
| Input-referred noise at Tch = 4 us | 19.6 | 22.2 | 25.0 | uV rms at fd | extracted, noise (estimate from .noise) |
| Input-referred noise at Tch = 4 us | 2.11 | 2.21 | 2.42 | e- rms | extracted, noise (estimate from .noise) |
| fd capacitance | 15.1 | 16.0 | 17.2 | fF | extracted, noise (.ac admittance) |
| Conversion gain on fd | 9.29 | 10.04 | 10.61 | uV/e- | extracted, noise |
| fd reset noise of the closed loop | 437 | 496 | 561 | uV rms | extracted, noise |
| Noise sampled on the held gates | 91 | 100 | 112 | uV rms | extracted, dark |
| Dark Vr less vrst at 4 us, pixel near or far on the row line | 83.8 | 90.0 | 109.7 | mV | extracted, dark |
| Dark Vr and Vs less vrst at 4 us with 3 sigma of fd and gate shifts | -16.2 | | 133.3 | mV | extracted, dark |
| Dark Vr less vrst at 4 us, 3 sigma about the mean of 30 samples | 78.9 | | 102.3 | mV | extracted, darkmc |
| Dark Vr less vrst at 1 us | 16.9 | 20.3 | 20.3 | mV | extracted, column |
| Dark Vr per mV of fd shift before the Zero, 4 us | -0.44 | -0.30 | -0.30 | mV/mV | extracted, dark |
| Lit gain change at 4 us with fd moved by 3 sigma | 2.35 | 2.55 | 2.71 | % | extracted, dark |
| Supply power over a sequenced 1 us row | 0.086 | 0.102 | 0.118 | mW | extracted, column |
| Reset loop phase margin | 87.6 | 87.9 | 87.9 | deg | extracted, loop |
| Reset loop unity-gain frequency | 9.02 | 10.42 | 11.52 | MHz | extracted, loop |
| Zero loop phase margin | 64.5 | 68.3 | 69.7 | deg | extracted, zloop |
| Zero loop unity-gain frequency | 5.25 | 6.14 | 6.91 | MHz | extracted, zloop |
| Reset start-up from the worst fd and col states | 297 | 297 | 320 | ns | extracted, startup |
| Sink output resistance at col = 0.25 V | 4.1 | 7.1 | 16.2 | MOhm | schematic sink, headroom |
| Mrst overdrive in Reset | 0.28 | 0.37 | 0.44 | V | extracted, headroom |
| Model against transistors, worst of 250 ns, 1 us, 4 us | 0.26 | 0.45 | 0.96 | % | model and extracted, model |
| Core area (19.8 by 355.2 um) | | 7033 | | um2 | layout |
| Sequencer worst setup slack, slow and fast corners, 5 % derate | | 7.91 | | ns | flow |
| Sequencer worst hold slack, slow and fast corners, 5 % derate | | 0.232 | | ns | flow |

The specification's limits on these figures, and where each is checked, are
in the README's results table. The noise is an estimate from .noise, since
ngspice has no periodic noise analysis: the input-referred spectrum at fd at
the integration bias, with the sink's gates held at the Zero level, is
weighted by the sinc and CDS transfer below. At tt the sink's output units
give 54 % of its power, the pixel 41 %, the sink's reference 4.2 % (3.0 %
through vbp and 1.2 % through the cascode's gate bias vcn; the open reference
switch gives almost none) and the rest 1 %.

The black level is the dark row's CDS output that its own fd step does not
explain. It is fd drooping between the two windows by the kit's junction
leakage: 1.6 to 2.5 mV at 4 us at tt and ss_cold, and 20 and 27 mV at ss_hot
and ff_hot, where fd droops by about 80 uV/us. The gain on the
specification's definition carries it, so at 4 us and 85 C that gain reads
about 11 % above the dark-referenced one for the ratio bench's small packet.
Before the benches set gmin to 1e-15, ngspice's default gmin across fd's four
junctions made most of the black level at every corner, not the leakage.

The sequencer has 156 cells after synthesis (28 flops) on a die of 5652 um2
after the stock flow on sky130hd, with no routing or antenna violation. It is
timed with the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries.

## Curves

The curves come from `make curves`: the model bench at every corner with the
core extracted, then the model's sweeps (doc/model_curves.csv holds their
figures). The model agrees with the extracted column's sequenced rows
within 0.31 % at 250 ns, 1 us and 4 us at every corner of that run.

### Gain against Tch

![gain against Tch](gain_vs_tch.png)

The lines are the model's signal gain at each corner, the dots the extracted
column's rows at 250 ns, 1 us and 4 us (Vs - Vr over the row's own fd step)
and the rings the model's prediction of the same figure. The gain follows
gm·(Tch + d)·Asf/Ctot at short Tch and bends below it as the column
conductance and the col to fd coupling take their share at long Tch.

| Corner | gm | Ctot | Asf | d | Column conductance (sink, pixel) | Held gates | Cc in the windows | Cfd | fd droop |
|---|---|---|---|---|---|---|---|---|---|
| tt | 38.5 uS | 2.73 pF | 0.966 | -0.4 ns | 8.6 nS (6.4, 2.3) | 28 nS | 0.0115 fF | 16.0 fF | 0.4 uV/us |
| ss_cold | 43.2 uS | 2.98 pF | 0.967 | +0.7 ns | 9.5 nS (5.7, 3.9) | 27 nS | 0.0134 fF | 17.2 fF | 0.1 uV/us |
| ss_hot | 33.7 uS | 3.03 pF | 0.966 | -1.3 ns | 12.3 nS (10.1, 2.6) | 40 nS | 0.0099 fF | 15.4 fF | 78.6 uV/us |
| ff_hot | 33.9 uS | 2.52 pF | 0.964 | -2.7 ns | 11.8 nS (9.7, 2.1) | 41 nS | 0.0084 fF | 15.1 fF | 80.9 uV/us |

Parameters of the model at each corner (model bench of the same run, core
extracted). Ctot is the charge integrated per volt of col, from a ramp of a
known current. The held gates follow col through the output units'
gate-drain capacitance while az is open, which the model carries as a
current against col (the conductance over col = 0.3 to 0.5 V is given). fd
droops between the windows by the kit's junction leakage, which at 85 C makes
most of the 4 us black level; with gmin at 1e-15 nothing else draws on it.

The column takes its share of the 4 us gain as follows (model, each term's
own loss on its conductance over the 4 us lit row's range of col, and the
coupling as gm·Cc/Cfd):

| Corner | Held gates | Sink | Selected pixel | Off rows | Coupling | Sum | Model's whole loss |
|---|---|---|---|---|---|---|---|
| tt | 2.01 % | 0.46 % | 0.17 % | 0.0000 % | 2.01 % | 4.66 % | 4.56 % |
| ss_cold | 1.76 % | 0.38 % | 0.26 % | 0.0000 % | 2.22 % | 4.62 % | 4.53 % |
| ss_hot | 2.59 % | 0.66 % | 0.17 % | 0.0000 % | 1.41 % | 4.82 % | 4.71 % |
| ff_hot | 3.19 % | 0.77 % | 0.17 % | 0.0000 % | 1.48 % | 5.61 % | 5.48 % |

The held gates and the col to fd coupling are the two terms that matter. The
ratio also carries the pixel's expansion: the 250 ns row needs a 16 mV fd
step for 50 mV of output, and Mcs's mean gm over that step is 10 to 14 %
above its small-signal gm, against 1 to 4 % for the 4 us row's smaller step
at tt and ss_cold (at the hot corners the 4 us figure also holds the black
level).

| Corner | Black level at 250 ns | at 1 us | at 4 us | Dark Vr less vrst at 4 us | Expansion at 250 ns | at 4 us |
|---|---|---|---|---|---|---|
| tt | 0.4 mV | 0.7 mV | 2.5 mV | 90 mV | 12.2 % | 4.2 % |
| ss_cold | 0.3 mV | 0.5 mV | 1.7 mV | 84 mV | 9.7 % | 1.4 % |
| ss_hot | 0.3 mV | 1.7 mV | 20.3 mV | 86 mV | 13.9 % | 20.7 % |
| ff_hot | 0.5 mV | 2.5 mV | 27.1 mV | 109 mV | 13.8 % | 20.4 % |

The black level is a dark row's CDS output less what its own fd step gives,
from the model bench's transistor rows at 250 ns, 1 us and 4 us. The dark Vr
at 4 us holds the pedestal, about 65 to 90 mV of it. The gain on the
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
partly removes, has a larger share. In electrons it is the noise at fd
divided by the conversion gain on fd.

| Corner | Tch = 250 ns | Tch = 1 us | Tch = 4 us |
|---|---|---|---|
| tt | 80.5 uV, 8.02 e- | 39.2 uV, 3.91 e- | 22.2 uV, 2.21 e- |
| ss_cold | 69.6 uV, 7.48 e- | 34.3 uV, 3.68 e- | 19.6 uV, 2.11 e- |
| ss_hot | 94.6 uV, 9.10 e- | 45.1 uV, 4.34 e- | 25.0 uV, 2.41 e- |
| ff_hot | 92.7 uV, 8.76 e- | 44.6 uV, 4.21 e- | 24.9 uV, 2.35 e- |

Input-referred rms noise at fd (model, estimate from .noise spectra of the
column with the sink's gates held at the Zero level, interpolated on the
model's grid of Tch). At 4 us and tt the pixel gives 14.2 uV and the sink's
output units 16.3 uV of the 22.2 uV (noise bench).

### Photon transfer

![photon transfer](photon_transfer.png)

Signal, shot noise and read noise at the output against the electrons
collected on fd, at tt. The row saturates where the held signal reaches the
0.4 V swing, so a longer Tch trades full well for a lower read noise in
electrons.

| Tch | Small-signal gain | At the output | Read noise | Full well | Dynamic range |
|---|---|---|---|---|---|
| 250 ns | 3.40 | 34.1 uV/e- | 8.0 e- | 7,390 e- | 59.3 dB |
| 1 us | 13.5 | 135.9 uV/e- | 3.9 e- | 2,490 e- | 56.1 dB |
| 4 us | 53.1 | 533 uV/e- | 2.2 e- | 716 e- | 50.2 dB |

Photon-transfer figures at tt (model). The full well counts the electrons
that bring the held signal to the swing, with the pixel's gm against fd.
The reset noise on fd also moves the pixel's gm from row to row, a gain
noise that grows with the signal; the photon-transfer curves carry it
(doc/model_gain_noise.csv, generated from the same run):

| Tch | Gain noise from reset noise | Against shot noise at full well | Equal to shot noise at |
|---|---|---|---|
| 250 ns | 0.51 to 0.61 % rms | 0.46 to 0.53 | 27,000 to 39,000 e- |
| 1 us | 0.58 to 0.65 % rms | 0.30 to 0.33 | 24,000 to 30,000 e- |
| 4 us | 0.59 to 0.64 % rms | 0.16 to 0.18 | 24,000 to 29,000 e- |

The range is over the four corners. The gain noise equals the shot noise
only above the full well at every Tch, so it never sets the noise floor.

### Linearity

![linearity](linearity.png)

The model's transfer at 1 us over the swing bends by 2.4 to 3.3 % of full
scale from its best-fit line, from the pixel's gm against fd, which grows as
fd falls. The extracted column's linearity bench, with its rows evenly spaced
in fd step over the swing, is given under Electrical characteristics.

## Requirements on the pixel array

The figures above hold with the parts of the array that the benches model.

| Item | Requirement |
|---|---|
| col to fd coupling Cc | at most 0.037 fF; the gain ratio reaches its lower limit of 13.6 at 0.037 fF at tt and ss_cold (model, 0.13 and 0.11 fF at the hot corners), so the drawn pixel's budget of 0.03 fF fits; the benches carry 0.01 fF plus the pixel's own (0.008 to 0.013 fF in all over the windows). On the 16 fF fd each 0.01 fF costs about 1.7 % of the 4 us gain |
| Column line | 800 Ohm and 500 fF for 256 rows at 10 um; the 1 us gain falls as 1/Ctot, so every 0.1 pF above this costs about 3.5 % of it, and ss_hot has 11.6 % to spare |
| rst and rst_b row lines | driven by cells like sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, through at most 1 kOhm and 1 pF; the reset injection and the dark level were set with these edges at both ends of the line |
| tg row line | driven like sky130_fd_sc_hd__buf_4 through 1 kOhm and 1 pF |
| vcas | within 0.131 to 0.399 V at every corner, 0.25 V nominal |
| fd capacitance | 15 to 17 fF, as gmcell's Mcs of 6 by 0.5 um gives with the reset pair and the bench transfer gate; a larger fd lowers the conversion gain, a smaller one raises the gain shift that the frozen error on fd causes (review_dark_gain_shift, 2.7 % at worst against 4 %) and the transfer gate's step on the dark Vs |
| Unselected rows | rs at vdd, rst low and fd at a reset level; together they add 0.0036 nS or less to col |

## Known limits

The sink's output resistance at col = 0.25 V is 4.1 to 16.2 MOhm against the
design review's 200 MOhm (headroom, schematic sink), since the units' drains
sit at 0.19 V for the gain ratio; the model carries it as the column
conductance, and the row stands in signoff/pending with the attempts and the
analysis in the design notes. When the sink's gates rejoin their reference in
Hold, both held outputs move together for about 300 ns, while Vs - Vr moves by
a few uV, so the benches read a row 300 ns later than the sequencer needs; an
ADC that samples the two outputs at once does not see it. The reset noise on
fd moves the pixel's gm from row to row by 0.57 to 0.66 % rms, which the
photon-transfer curves carry.
