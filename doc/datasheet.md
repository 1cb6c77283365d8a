# discas datasheet

discas is the readout column of a SKY130 low-light image sensor that samples
in the charge domain. Each pixel holds a PMOS transconductor (a Gm cell)
whose gate is the floating diffusion (fd). During a row read the selected
pixel's current, less the column sink's, is integrated on a 2 pF capacitor
for a charging period Tch, first for the reset level on Cr and then, after
the charge transfer, for the signal level on Cs. The correlated double sample
Vs - Vr therefore grows as gm·Tch/C, and the pixel's gain is set by Tch
alone: about 3.9 at 250 ns, 14 at 1 us and 58 at 4 us at the typical corner.
There is no trim, so every gain below is raw. Two PMOS followers drive the
held levels into the ADC.

The technique follows Ge and Theuwissen, *A 0.5 e- Temporal Noise CMOS Image
Sensor With Gm-Cell-Based Pixel and Period-Controlled Variable Conversion
Gain* (IEEE Trans. Electron Devices, 2017), Sections II and III.

## Block diagram

```
 vdd ──┬───────────────────────────────────────────────┐
       │ gmcell (selected row; 255 more rows on col)   │
  fd ─┤ Mcs  pfet_01v8 12/1                            │
  rs ─┤ Mrs  pfet_01v8 4/0.5 cascode (vcas)            │
       │                                               │
 col ──┴──┬── Mrst nfet_01v8_lvt 0.6/0.5 (rst) ── fd, dummy nfet_01v8_lvt on rst_b
          │ ─────────────────── colcore (drawn) ──────────────────────
          ├── sink: weak-inversion nfet cascode, 2.5 uA from ibias = 1 uA
          │         az ── output gates (held) ── azhold ── reference
          ├── shbank: TG(shr) ── Cr 2 pF    TG(shs) ── Cs 2 pF
          │           TG(caprst) ── vrst
          cr ── buffer (pfet_01v8_lvt follower) ── vr_out ── ADC
          cs ── buffer (pfet_01v8_lvt follower) ── vs_out ── ADC

 clk 40 MHz, start, tch[7:0] ── row_sequencer ── rst, tg, caprst, shr, shs, az, azhold, busy
```

The IP has three parts. The pixel (gmcell) is one per row and stays a
schematic here. The column core (colcore) holds the sink with its Zero
switches, the sample-and-hold bank and both followers and is drawn as a strip
of 19.8 by 352.2 um, two pixel pitches wide. The row sequencer is
synthesisable SystemVerilog and goes through the kit's stock OpenROAD flow.

![colcore layout](colcore_layout.png)

From the array end the strip holds the sink (seven 16 by 2.5 um units in one
row between dummies, under a vss plate, with az and its half-size dummy, the
reference switch and its dummy and two inverters beside it), the switches
(shr and shs drawn as mirror images), Cr and Cs as four 0.5 pF MIM units each
in the order R S S R R S S R with a dummy unit at each end and a shield
between units, and the two followers, mirrored, each in its own n-well. The
core passes DRC in KLayout and Magic with zero errors and matches its
schematic in netgen. The held gates (ng) carry 27 fF of wiring, of which
0.10 fF to col, 0.03 fF to az and 0.17 fF to azhold.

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
| fd | analog | about 0.48 to 1.04 V after reset | floating diffusion of the selected pixel |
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

## Electrical characteristics

Over the four corners, with the conditions above. The gain is the
specification's figure, Vs - Vr at the ADC loads divided by the row's own fd
step; the dark-referenced gain takes a dark row's output and step off first.
"Extracted" means the core extracted from its layout by Magic (capacitance
only), with the pixel, the unselected rows and the column line as schematics
with estimated wire loads. "Model" means discas/model.py with its parameters
from the model bench's block simulations at that corner. All extracted
figures come from one whole sign-off run (`make signoff`) of the design at
commit c4b72eb, except those of the swing, startup and headroom benches,
which were run again at the four corners after their packets, time step and
sweep steps changed, and the model curves come from `make curves` of the same
design (doc/model_curves.csv).

| Parameter | Min | Typ (tt) | Max | Unit | Source, bench |
|---|---|---|---|---|---|
| Gain at Tch = 250 ns | 3.08 | 3.88 | 3.99 | V/V | extracted, ratio |
| Gain at Tch = 1 us | 11.56 | 14.41 | 14.73 | V/V | extracted, column |
| Gain at Tch = 1 us, dark-referenced | 10.99 | 13.83 | 14.51 | V/V | extracted, column |
| Gain at Tch = 4 us | 47.4 | 57.6 | 58.8 | V/V | extracted, ratio |
| Gain ratio, 4 us against 250 ns | 14.46 | 14.82 | 15.72 | V/V | extracted, ratio |
| Black level at Tch = 1 us | -1.6 | 3.9 | 3.9 | mV | extracted, column |
| Black level at Tch = 4 us | 8.9 | 13.7 | 25.6 | mV | extracted, ratio |
| Gain sigma over mean at 1 us, 30 mismatch samples | | 1.79 | | % | extracted, column |
| Nonlinearity at 1 us over 0.4 V, best-fit line | 2.02 | 2.78 | 2.93 | % of full scale | extracted, linearity |
| Gain change from half to full swing at 4 us | 0.21 | 1.13 | 3.66 | % | extracted, swing |
| Output swing above vrst | 0.4 | | | V | extracted, swing |
| Full CDS row at Tch = 1 us, settled within 1 mV | 3.334 | 3.341 | 3.343 | us | extracted, column |
| Full CDS row at Tch = 4 us, settled within 1 mV | 9.334 | 9.341 | 9.343 | us | extracted, ratio |
| Input-referred noise at Tch = 4 us | 17.8 | 20.2 | 22.9 | uV rms at fd | extracted, noise (estimate from .noise) |
| Input-referred noise at Tch = 4 us | 6.9 | 7.2 | 7.9 | e- rms | extracted, noise (estimate from .noise) |
| fd capacitance | 54.6 | 57.2 | 61.8 | fF | extracted, noise (.ac admittance) |
| Conversion gain on fd | 2.59 | 2.80 | 2.93 | uV/e- | extracted, noise |
| fd reset noise of the closed loop | 267 | 299 | 333 | uV rms | extracted, noise |
| Noise sampled on the held gates | 86 | 95 | 107 | uV rms | extracted, dark |
| Dark Vr less vrst at 4 us, pixel near or far on the row line | 22.9 | 26.6 | 31.4 | mV | extracted, dark |
| Dark Vr and Vs less vrst at 4 us with 3 sigma of fd and gate shifts | -7.8 | | 59.7 | mV | extracted, dark |
| Dark Vr less vrst at 4 us, 3 sigma about the mean of 30 samples | 20.4 | | 32.9 | mV | extracted, darkmc |
| Dark Vr less vrst at 1 us | -6.2 | 1.9 | 6.4 | mV | extracted, column |
| Dark Vr per mV of fd shift before the Zero, 4 us | -0.75 | -0.53 | -0.39 | mV/mV | extracted, dark |
| Lit gain change at 4 us with fd moved by 3 sigma | 1.23 | 1.30 | 1.30 | % | extracted, dark |
| Supply power over a sequenced 1 us row | 0.088 | 0.104 | 0.121 | mW | extracted, column |
| Reset loop phase margin | 84.8 | 85.6 | 85.6 | deg | extracted, loop |
| Reset loop unity-gain frequency | 8.45 | 9.73 | 10.85 | MHz | extracted, loop |
| Zero loop phase margin | 63.8 | 67.4 | 68.7 | deg | extracted, zloop |
| Zero loop unity-gain frequency | 5.09 | 5.93 | 6.61 | MHz | extracted, zloop |
| Reset start-up from the worst fd and col states | 310 | 316 | 330 | ns | extracted, startup |
| Sink output resistance at col = 0.25 V | 28.8 | 46.3 | 54.8 | MOhm | schematic sink, headroom |
| Mrst overdrive in Reset | 0.34 | 0.41 | 0.47 | V | extracted, headroom |
| Model against transistors, worst of 250 ns, 1 us, 4 us | 0.24 | 0.30 | 0.30 | % | model and extracted, model |
| Core area (19.8 by 352.2 um) | | 6974 | | um2 | layout |
| Sequencer worst setup slack, slow and fast corners, 5 % derate | | 7.91 | | ns | flow |
| Sequencer worst hold slack, slow and fast corners, 5 % derate | | 0.232 | | ns | flow |

The specification's limits on these figures, and where each is checked, are
in the README's results table. The noise is an estimate from .noise, since
ngspice has no periodic noise analysis: the input-referred spectrum at fd at
the integration bias, with the sink's gates held at the Zero level, is
weighted by the sinc and CDS transfer below. At tt the sink's output units
give 57 % of its power, the pixel 31 %, the sink's reference 7 % (through the
cascode's bias and the open reference switch) and the rest 5 %.

The black level is the dark row's CDS output that its own fd step does not
explain. It is mostly fd drooping between the two windows, and the gain on
the specification's definition carries it, so at 4 us that gain reads 4 to
11 % above the dark-referenced one for the ratio bench's packets.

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

| Corner | gm | Ctot | Asf | d | Column conductance | Held gates | Cc | Cfd | fd droop |
|---|---|---|---|---|---|---|---|---|---|
| tt | 39.0 uS | 2.71 pF | 0.966 | +0.5 ns | 9.2 nS | 78 nS | 0.013 fF | 57.2 fF | 52 uV/us |
| ss_cold | 44.2 uS | 2.97 pF | 0.967 | +0.9 ns | 11.7 nS | 81 nS | 0.020 fF | 61.8 fF | 31 uV/us |
| ss_hot | 34.0 uS | 2.97 pF | 0.966 | +1.0 ns | 9.2 nS | 85 nS | 0.011 fF | 55.3 fF | 69 uV/us |
| ff_hot | 34.6 uS | 2.48 pF | 0.964 | +0.3 ns | 8.5 nS | 86 nS | 0.007 fF | 54.6 fF | 98 uV/us |

Parameters of the model at each corner (model bench, core extracted). Ctot
is the charge integrated per volt of col, from a ramp of a known current.
The held gates follow col through the output units' gate-drain capacitance
while az is open, which the model carries as a current against col (the
conductance near vrst is given). fd droops between the windows, mostly
through the bench transfer gate's leakage, and that droop is most of the
black level.

| Corner | Black level at 250 ns | at 1 us | at 4 us | Dark Vr less vrst at 4 us |
|---|---|---|---|---|
| tt | 0.1 mV | 0.8 mV | 11 mV | 25 mV |
| ss_cold | 0.1 mV | 0.6 mV | 7 mV | 30 mV |
| ss_hot | 0.1 mV | 1.0 mV | 13 mV | 25 mV |
| ff_hot | 0.2 mV | 1.6 mV | 21 mV | 26 mV |

The black level is a dark row's CDS output less what its own fd step gives,
near Tch = 250 ns, 1 us and 3.8 us on the model's grid. The gain on the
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
| tt | 72.7 uV, 26.0 e- | 36.7 uV, 13.1 e- | 20.2 uV, 7.2 e- |
| ss_cold | 62.8 uV, 24.2 e- | 32.0 uV, 12.4 e- | 17.8 uV, 6.9 e- |
| ss_hot | 85.4 uV, 29.5 e- | 42.4 uV, 14.6 e- | 22.9 uV, 7.9 e- |
| ff_hot | 83.7 uV, 28.5 e- | 41.9 uV, 14.3 e- | 22.7 uV, 7.7 e- |

Input-referred rms noise at fd (model, estimate from .noise spectra of the
column with the sink's gates held at the Zero level). At 4 us and tt the
pixel gives 11.2 uV and the core 16.7 uV of the 20.2 uV, and the noise
bench's shares split the core further (Electrical characteristics).

### Photon transfer

![photon transfer](photon_transfer.png)

Signal, shot noise and read noise at the output against the electrons
collected on fd, at tt. The row saturates where the held signal reaches the
0.4 V swing, so a longer Tch trades full well for a lower read noise in
electrons.

| Tch | Small-signal gain | At the output | Read noise | Full well | Dynamic range |
|---|---|---|---|---|---|
| 250 ns | 3.47 | 9.7 uV/e- | 26.0 e- | 26,100 e- | 60.0 dB |
| 1 us | 13.7 | 38.3 uV/e- | 13.1 e- | 8,800 e- | 56.6 dB |
| 4 us | 51.9 | 145.2 uV/e- | 7.2 e- | 2,560 e- | 51.0 dB |

Photon-transfer figures at tt (model). The full well counts the electrons
that bring the held signal to the swing, with the pixel's gm against fd.
The reset noise on fd also moves the pixel's gain from row to row: the dark
bench at tt moves the 4 us gain by 2.05 % for a 1.72 mV shift of fd, so the
0.30 mV of reset noise gives about 0.36 % rms. At full scale that is 0.6 of
the shot noise at 250 ns and 0.2 of it at 4 us. The model's curves leave it
out.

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
| col to fd coupling Cc | at most 0.15 fF; the gain ratio reaches its lower limit of 13.6 at 0.149 fF at ss_cold (model, 0.19 fF at tt, 0.33 and 0.31 fF at the hot corners); the benches carry 0.01 fF plus the pixel's own. A larger Cc also carries the step of Clamp r, which moves col from the Zero level to vrst, onto fd |
| Column line | 800 Ohm and 500 fF for 256 rows at 10 um; the 1 us gain falls as 1/Ctot, so every 0.1 pF above this costs about 3.5 % of it, and ss_hot has 11.6 % to spare |
| rst and rst_b row lines | driven by cells like sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, through at most 1 kOhm and 1 pF; the reset injection and the dark level were set with these edges at both ends of the line |
| tg row line | driven like sky130_fd_sc_hd__buf_4 through 1 kOhm and 1 pF |
| vcas | within 0.061 to 0.404 V at every corner, 0.25 V nominal |
| fd capacitance | 55 to 62 fF, as gmcell's Mcs of 12 by 1 um gives; with the Zero holding the dark level, a smaller fd raises the conversion gain at the cost of the gain shift that the frozen error on fd causes (review_dark_gain_shift) |
| Unselected rows | rs at vdd, rst low and fd at a reset level; together they add 0.0036 nS or less to col |

## Known limits

The sink's output resistance at col = 0.25 V is 28.8 to 54.8 MOhm against the
design review's 200 MOhm (headroom, schematic sink); the model carries it as the column conductance, and
the row stands in signoff/pending with the attempts and the analysis in the
design notes. When the sink's gates rejoin their reference in Hold, both held
outputs move together by 0.06 to 0.34 mV for about 300 ns on the drawn core
(worst at ss_cold), while Vs - Vr moves by a few uV; an ADC that samples the
two outputs at once does not see it. The model leaves out the row-to-row gain
noise that the reset noise on fd causes (about 0.36 % rms, above).
