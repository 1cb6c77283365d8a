# discas

discas is a charge-domain sampling pixel column for a SKY130 low-light image
sensor. Every pixel holds a PMOS transconductor (a Gm cell) whose gate is the
floating diffusion. During a row read the selected pixel's current, less the
column sink current, is integrated on a 2 pF capacitor for a charging period
Tch. The reset level is integrated on Cr and the signal level on Cs, so the
correlated double sample Vs - Vr grows as gm·Tch/C and the pixel's gain is set
by Tch alone, from about 3.5 at 250 ns to about 48 at 4 us at the typical
corner. The technique follows Ge and Theuwissen, *A 0.5 e- Temporal Noise CMOS
Image Sensor With Gm-Cell-Based Pixel and Period-Controlled Variable
Conversion Gain* (IEEE Trans. Electron Devices, 2017), Sections II and III.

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
          cr ── buffer (pfet_01v8_lvt follower) ── vr_out ── 1 kOhm ── 2 pF
          cs ── buffer (pfet_01v8_lvt follower) ── vs_out ── 1 kOhm ── 2 pF

 clk 40 MHz, start, tch[7:0] ── row_sequencer (SystemVerilog) ── rst, tg, caprst, shr, shs, az, azhold
```

The column zeroes itself after every reset. When Mrst opens it leaves an
error on fd (its injection less its dummy's, their threshold mismatch and the
reset noise), and the pixel's current then differs from the sink's by gm
times that error, which both windows would integrate and which would reach
the held levels about 60 times over at 4 us. In a Zero phase of ten clocks
after Reset, az ties col to the gates of the sink's five output units, so
col settles where the sink carries exactly the selected pixel's current, and
the gates hold that level (azhold keeps them off their reference) through
both windows. The dark level is then the column's own, and the reference's
noise no longer reaches the held levels. A small mirror of the reference takes
60 nA from col during the Zero only, so the held sink carries that much less
than the pixel in both windows. That pedestal lifts both held levels by about
the same amount (70 to 85 mV at 4 us), which keeps a dark row's col above the
sink's knee, and it cancels in Vs - Vr.

fd is 15 to 18 fF, mostly the gate of a 6 by 0.5 um Mcs, so an electron moves
it by about 10 uV and the 4 us noise is 2.3 to 2.5 e-.

![colcore layout](doc/colcore_layout.png)

The column core (colcore) is drawn by layout/colcore.py as a strip of 19.8 by
352.2 um that fits two pixel pitches. From the array end it holds the sink
(seven 16 by 2.5 um units in one row, dummy O O R O R O O dummy, under a vss
plate, with the Zero's switches, their inverters and the pedestal beside it,
under a vss sheet that balances the coupling of azhold and azhold_b onto the
held gates), the switches
(shr and shs drawn as mirror images), Cr and Cs as four 0.5 pF MIM units each
in the order R S S R R S S R with a dummy unit at each end and a shield
between units, and the two 160 um followers mirrored side by side, each in
its own n-well tied to its output. The pixel (gmcell) stays a schematic.

The row sequencer makes the reset, Zero, transfer, clamp and sample pulses of
a row from an 8-bit count of the 40 MHz clock. The clamp opens one clock into
Reset, so col and the selected fd start the reset loop from vrst whatever
state they were left in. In every transistor bench the sequencer runs in
ngspice through d_cosim (Icarus), and its outputs reach the switches through
sky130_fd_sc_hd drivers and estimated row lines.

The gain of a row is the specification's figure: Vs - Vr at the ADC loads
divided by the row's fd step, the fd level at the end of Settle less its
level at the end of Clamp s, read before the tg edge begins. The benches
also print the gain with a dark row's output and step taken off first, which
differs from it by the black level: the dark row's output that its own fd
step does not explain, mostly fd drooping between the two windows.

## Results

Worst value over the corners tt, ss_cold, ss_hot and ff_hot, from one
`bash .ci/run` on a clean clone of this design (commit 667da4f, with an empty
HOME, on an 8-core Intel Xeon virtual machine at 2.0 GHz): `signoff run` of
signoff/colcore.toml, then of signoff/discas.toml, both with gmin at 1e-15.
In both configurations the core is simulated as extracted from its layout by
Magic (capacitance only), and the pixel, the unselected rows and the column
line are schematics with estimated wire loads. signoff's tables call such a
row "met on the schematic" because the pixel is one. The rows from R1 on are
the project's own, from the design review. The datasheet (doc/datasheet.md)
gives min, typical and max of every figure.

| Row | Limit | Worst | Corner | Bench | Core |
|---|---|---|---|---|---|
| Gain at Tch = 1 us, tt (main function) | at least 10 | 12.58 | tt | column | extracted |
| Gain at Tch = 1 us, every corner | at least 10 | 10.34 | ss_hot | column | extracted |
| Gain ratio, Tch = 4 us against 250 ns | 13.6 to 18.4 | 14.00 to 15.90 | tt, ss_hot | ratio | extracted |
| Full CDS row at Tch = 4 us, outputs settled within 1 mV | at most 10 us | 9.34 us | ff_hot | ratio | extracted |
| Input-referred noise at Tch = 4 us, estimate from .noise | at most 80 uV | 25.7 uV | ss_hot | noise | extracted |
| Nonlinearity at Tch = 1 us over 0.4 V | at most 4 % | 3.00 % | ss_hot | linearity | extracted |
| Gain sigma over mean at Tch = 1 us, 30 samples | at most 3 % | 2.36 % | tt | column | extracted |
| Power over a sequenced row | at most 0.8 mW | 0.102 mW | tt | column | extracted |
| Model against transistors at 250 ns, 1 us and 4 us | at most 5 % | 0.94 % | ss_hot | model | model against extracted |
| Reset loop phase margin | at least 60 deg | 88.5 deg | ss_hot | loop | extracted |
| Reset start-up from the worst fd and col states | at most 400 ns | 331 ns | ss_hot | startup | extracted |
| Sequencer testbench failures | 0 | 0 | | logic | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | Icarus |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 | 7.90 ns | | flow | routed |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 | 0.239 ns | | flow | routed |
| Sequencer routing and DRC violations | 0 | 0 | | flow | routed |
| Stretch: noise at Tch = 4 us | at most 40 uV | 25.7 uV | ss_hot | noise | extracted |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.34 us | ff_hot | column | extracted |
| Noise at Tch = 4 us in electrons on the measured fd | at most 3 e- | 2.51 e- | ss_hot | noise | extracted |
| R1: Mrst overdrive, loop closed | at least 0.1 V | 0.28 V | ff_hot | headroom | extracted |
| R2: dark Vr at 4 us, near and far on the row line | -50 to +150 mV | +77.4 to +100.0 mV | ss_cold, ff_hot | dark | extracted |
| R3: Mcs margin while integrating | at least 0 V | 0.080 V | ss_cold | headroom | extracted |
| R3: vcas window around 0.25 V | low edge at most 0.25 V, high edge at least 0.25 V | 0.149 to 0.357 V | ff_hot, ss_cold | headroom | extracted |
| R4: sink output resistance at col = 0.25 V | at least 200 MOhm | 4.1 MOhm, missed | ss_hot | headroom | schematic |
| R5: held Vs with two more buffers on shs | at most 0.1 % | 0.036 % | ss_cold | skew | extracted |
| R6: conductance of the 255 unselected rows | at most 2 nS | 0.82 nS | ff_hot | headroom | schematic |
| R6: capacitance of the 255 unselected rows on col, in rows | 254.9 to 255.1 | 255 | every corner | offrows | schematic |
| R8: follower gain change over the swing | at most 0.5 % | 0.40 % | ff_hot | follower | schematic |
| S1: gain change from half to full swing at 4 us | within 4 % | 2.51 % | ss_hot | swing | extracted |
| T1: Zero loop phase margin, broken at the sink's gates | at least 60 deg | 68.0 deg | ss_cold | zloop | extracted |
| V1: dark Vr at 4 us, 3 sigma about the mean, 30 samples | -50 to +150 mV | +72.0 to +93.4 mV | tt | darkmc | extracted |
| V1: dark Vr and Vs at 4 us with fd and the held gates moved by 3 sigma | -50 to +150 mV | -12.8 to +120.2 mV | tt near, ff_hot near | dark | extracted |
| V1: lit gain change with fd moved by 3 sigma | within 4 % | 2.66 % | ff_hot, near | dark | extracted |

The one missed row is the project's own and stands in signoff/pending: the
sink's output resistance is out of reach with vrst at 0.3 V after three
recorded attempts, and fell from 28.8 to 4.1 MOhm when the units' drains were
raised to 0.19 V for the gain ratio (design notes, The 4 us gain bought back).
The drawn core passes DRC with zero errors in KLayout and Magic and matches
its schematic in netgen (signoff/colcore.toml, SIGNOFF PASS in the same run,
gain_1us 10.35 to 12.62 with the core extracted). The headroom bench reads the
pixel's margins in columns with the extracted core and sweeps the sink as a
schematic of its own, and the follower bench sweeps one follower alone (R4,
R8).

The gain rows read the specification's figure. The black level, the dark row's
output that its own fd step does not explain, is now the kit's junction
leakage on fd: 1.2 to 2.2 mV at 4 us at tt and ss_cold, and 18 and 24 mV at
ss_hot and ff_hot, where fd droops by 78 and 80 uV/us at 85 C. Before gmin was
set to 1e-15, ngspice's default gmin across fd's four junctions made most of
it (design notes, gmin on fd and the held gates). The gain ratio on the
specification's figure is 14.00 at tt, 3.0 % inside its limit, and 14.31 to
14.92 dark-referenced. The ratio is read with the ratio bench's packets, 0.34
fC at 250 ns and 0.0725 fC at 4 us. At 85 C the black level adds to the 4 us
output, so a smaller 4 us packet reads a higher ratio on the specification's
figure, and a smaller 250 ns packet reads a lower 250 ns gain, as Mcs's mean
gm over a smaller fd step is nearer its small-signal gm. With 0.04 fC at both
periods the ratio is above the limit of 18.4: 19.35 at ss_hot and 19.94 at
ff_hot, against 15.86 at tt and 15.64 at ss_cold (ratio bench with the packets
changed, signoff sim of commit fd046b4, core extracted; its 250 ns row then
gives 4 mV of output, under the bench's own floor of 50 mV). The model bench
splits what the column costs the 4 us gain: the held gates 1.6 to 2.9 %, the
col to fd coupling 1.3 to 2.1 %, the sink 0.3 to 0.7 % and the selected pixel
0.2 to 0.3 %.

The dark spread at 4 us, over the corners, both row-line ends and 3 sigma of
reset noise, pair mismatch and the noise sampled on the held gates, is -12.8
to +120.2 mV, inside the -50 to +150 mV window. On the 16 fF fd the transfer
gate's own charge puts -1.0 to -1.6 mV on fd in an empty transfer, which the
4 us gain carries onto the dark Vs, and the 60 nA pedestal lifts both held
levels to keep that clear of the sink's knee.

Noise and electron-referred figures come from the noise bench of the same
run, which holds the sink's gates at the level of a replica in Zero through
1 GH, measures the fd capacitance from the admittance of fd in a short .ac,
and splits the 4 us noise by block from the netlist that it ran.

| Corner | fd capacitance | Conversion gain | Noise at Tch = 4 us | Pixel | Sink output units | Sink reference (vbp, vcn) | Rest | fd reset noise |
|---|---|---|---|---|---|---|---|---|
| tt | 16.1 fF | 9.9 uV/e- | 22.6 uV, 2.27 e- | 39 % | 52 % | 4.1 % (2.9, 1.1) | 4.1 % | 487 uV |
| ss_cold | 17.9 fF | 8.9 uV/e- | 20.1 uV, 2.25 e- | 37 % | 54 % | 5.2 % (3.7, 1.5) | 4.2 % | 428 uV |
| ss_hot | 15.6 fF | 10.2 uV/e- | 25.7 uV, 2.51 e- | 38 % | 54 % | 2.8 % (2.1, 0.8) | 5.2 % | 547 uV |
| ff_hot | 15.2 fF | 10.5 uV/e- | 25.3 uV, 2.40 e- | 40 % | 53 % | 2.8 % (2.1, 0.8) | 4.1 % | 552 uV |

The shares are of the noise power. The sink's reference reaches the held
levels through vbp (its units, xp1 and the vbp diode) and through the
cascode's gate bias vcn. The open reference switch and the Zero switches give
under 0.00001 % of it, and the followers under 0.03 %. The rest is almost all
the column line's 800 Ohm, whose noise reaches col through the 255 unselected
rows' capacitance at the selected pixel's end of the line (design notes, The
255 unselected rows). With fd at 57 fF the same column read 6.9 to 7.9 e-.
The sink's output units are now the larger share, and the lever toward 2 e-.

Seven planted faults, each a patch under tests/faults/ applied to a copy, are
caught in the same run: the follower's body on vdd (R8's flat-gain row, on
the follower bench), Mcs entered ten times too wide (the electron row on the
noise bench), the unselected rows' count written as m=255 on the instance,
which ngspice does not pass down to the kit's devices (the rows' capacitance
row, on the offrows bench), the column line's wire load entered as 1p
(gain_1us fails at ss_hot), Integrate s one clock short and az still high on
the clock that caprst rises (logic bench), and the sink dummies' drains left
open in the layout (LVS).

CI took 25 minutes on this 8-core machine, against the 30 minutes that the
specification aims at: pytest (316 passed) in 109 s, the core's configuration
in 37 s and the whole column in 1296 s (140.9 CPU-minutes). The same machine
ran five benches at tt (column, ratio, linearity, dark and headroom) of the
column with the rows in and a 1 um Mrs, and of commit 2b82cbe, which carried
one unselected row, side by side in 1545 CPU-seconds each, so the 255 rows
cost no CPU time. The aim of 60 % of commit 126205e's CPU time was not
measured again on this machine and stays open (signoff/pending). A 2-core
host would need about 75 minutes.

## Conditions on the array

The figures hold with these parts of the array as the benches model them.

| Item | Bench model |
|---|---|
| rst and rst_b row drivers | sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, which sets the reset injection at both ends of the line |
| az and azhold | sky130_fd_sc_hd__buf_2 from the sequencer, local to the column |
| Row lines | 1 kOhm and 1 pF in eight sections, pixel near the driver or at the far end |
| tg row driver | sky130_fd_sc_hd__buf_4 |
| Column line | 800 Ohm and 500 fF, selected pixel at the far end |
| Unselected rows | 255 rows of gmcell with rs at vdd, rst low and fd at 0.6 V, at the selected pixel's end of the line: 0.26 to 0.31 pF on col |
| col to fd coupling | 0.01 fF in the benches; at most 0.037 fF for the gain ratio (model) |
| vcas | 0.25 V |
| ibias | 1 uA from vdd |
| vrst | 0.3 V behind 200 Ohm; it sinks 6 to 47 uA a column in the first clock of Reset |

## Use

Two commands on a fresh machine. The first installs the Python packages that
the scripts import (requirements.txt, once), builds the layout and runs the
whole column at the typical corner, one dark and one lit row at Tch = 1 us,
and prints its figures. The second installs what the tests need and runs
them with the whole sign-off of both configurations.

```
make column
bash .ci/run
```

`make test` runs the same tests; like every target that runs a script, it
installs the Python packages first (`make packages`). `make layout` writes
build/gds/colcore.gds, `make plot` redraws doc/colcore_layout.png from it, and
`make tables` writes the gm/ID and driver delay tables that the cell sizes
cite, under build/tables. Three targets record results that CI does not run:
`make curves` runs the model bench at every corner and writes the model's
plots and doc/model_curves.csv, `make crossed` runs the four shortest benches
at crossed corners and writes doc/crossed_corners.csv, and `make timing`
draws doc/row_timing.png from one simulated row.

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 (d_cosim and Icarus), Icarus Verilog 13, Magic, netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys and OpenROAD) and the
sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed
items, each listed with its reason in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | gmcell, sink, shbank, buffer, and the levels colcore and column |
| layout/ | the gdstk script of colcore and its plot |
| rtl/ | row_sequencer and its d_cosim wrapper; rtl/tb holds the self-checking testbench, the reset test and the timing-plot bench |
| flow/ | the sequencer through the stock OpenROAD flow on sky130hd and its timing at the slow and fast corners |
| benches/ | ngspice decks: column, ratio, linearity, swing, darkmc, skew, noise, loop, zloop, startup, headroom, follower; benches/dark and benches/model hold the decks of the dark and model command benches |
| discas/ | measurement code (measure, benchpost), the command benches' runs (decks), the dark bench (darkbench), the model (model) and its bench (modelbench), curves, the logic bench (logic), crossed corners (crossed), timing plot and the sizing tables (tables) |
| signoff/ | sign-off configurations, locked limits, pending list |
| doc/ | datasheet, design review, design notes, plots and the recorded CSVs |
| tests/ | pytest tests, their cases and planted faults |
