# discas

discas is a charge-domain sampling pixel column for a SKY130 low-light image
sensor. Every pixel holds a PMOS transconductor (a Gm cell) whose gate is the
floating diffusion. During a row read the selected pixel's current, less the
column sink current, is integrated on a 2 pF capacitor for a charging period
Tch. The reset level is integrated on Cr and the signal level on Cs, so the
correlated double sample Vs - Vr grows as gm·Tch/C and the pixel's gain is set
by Tch alone, from about 3.9 at 250 ns to about 58 at 4 us at the typical
corner. The technique follows Ge and Theuwissen, *A 0.5 e- Temporal Noise CMOS
Image Sensor With Gm-Cell-Based Pixel and Period-Controlled Variable
Conversion Gain* (IEEE Trans. Electron Devices, 2017), Sections II and III.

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
noise no longer reaches the held levels.

![colcore layout](doc/colcore_layout.png)

The column core (colcore) is drawn by layout/colcore.py as a strip of 19.8 by
352.2 um that fits two pixel pitches. From the array end it holds the sink
(seven 16 by 2.5 um units in one row, dummy O O R O R O O dummy, under a vss
plate, with the Zero's switches and their inverters beside it), the switches
(shr and shs drawn as mirror images), Cr and Cs as four 0.5 pF MIM units each
in the order R S S R R S S R with a dummy unit at each end and a shield
between units, and the two 160 um followers mirrored side by side, each in
its own n-well tied to its output. The pixel (gmcell) stays a schematic.

The row sequencer makes the reset, Zero, transfer, clamp and sample pulses of
a row from an 8-bit count of the 40 MHz clock. In every transistor bench it
runs in ngspice through d_cosim (Icarus), and its outputs reach the switches
through sky130_fd_sc_hd drivers and estimated row lines.

The gain of a row is the specification's figure: Vs - Vr at the ADC loads
divided by the row's fd step, the fd level at the end of Settle less its
level at the end of Clamp s, read before the tg edge begins. The benches
also print the gain with a dark row's output and step taken off first, which
differs from it by the black level: the dark row's output that its own fd
step does not explain, mostly fd drooping between the two windows.

## Results

Worst value over the corners tt, ss_cold, ss_hot and ff_hot, from one whole
`make signoff` of this design (`signoff run` of signoff/colcore.toml, then of
signoff/discas.toml, at commit c4b72eb). Three benches changed after that run
and were run again at the four corners, and their rows below come from those
runs: swing (its packets reach the top of the swing at every corner), startup
(steps of up to 1 ns, settling times within 0.2 ns of the whole run's) and
headroom (col swept in 10 mV steps). In both configurations the
core is simulated as extracted from its layout by Magic (capacitance only),
and the pixel, the unselected rows and the column line are schematics with
estimated wire loads. signoff's tables call such a row "met on the
schematic" because the pixel is one. The rows from R1 on are the project's
own, from the design review. The datasheet (doc/datasheet.md) gives min,
typical and max of every figure.

| Row | Limit | Worst | Corner | Bench | Core |
|---|---|---|---|---|---|
| Gain at Tch = 1 us, tt (main function) | at least 10 | 14.41 | tt | column | extracted |
| Gain at Tch = 1 us, every corner | at least 10 | 11.56 | ss_hot | column | extracted |
| Gain ratio, Tch = 4 us against 250 ns | 13.6 to 18.4 | 14.46 to 15.72 | ss_cold, ff_hot | ratio | extracted |
| Full CDS row at Tch = 4 us, outputs settled within 1 mV | at most 10 us | 9.34 us | ff_hot | ratio | extracted |
| Input-referred noise at Tch = 4 us, estimate from .noise | at most 80 uV | 22.9 uV | ss_hot | noise | extracted |
| Nonlinearity at Tch = 1 us over 0.4 V | at most 4 % | 2.93 % | ss_hot | linearity | extracted |
| Gain sigma over mean at Tch = 1 us, 30 samples | at most 3 % | 1.79 % | tt | column | extracted |
| Power over a sequenced row | at most 0.8 mW | 0.104 mW | tt | column | extracted |
| Model against transistors at 250 ns, 1 us and 4 us | at most 5 % | 0.30 % | tt | model | model against extracted |
| Reset loop phase margin | at least 60 deg | 84.8 deg | ss_hot | loop | extracted |
| Reset start-up from the worst fd and col states | at most 400 ns | 330 ns | ss_cold | startup | extracted |
| Sequencer testbench failures | 0 | 0 | | logic | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | Icarus |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 | 7.91 ns | | flow | routed |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 | 0.232 ns | | flow | routed |
| Sequencer routing and DRC violations | 0 | 0 | | flow | routed |
| Stretch: noise at Tch = 4 us | at most 40 uV | 22.9 uV | ss_hot | noise | extracted |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.34 us | ff_hot | column | extracted |
| R1: Mrst overdrive, loop closed | at least 0.1 V | 0.34 V | ff_hot | headroom | extracted |
| R2: dark Vr at 4 us, near and far on the row line | -50 to +150 mV | +22.9 to +31.4 mV | ss_hot, ss_cold | dark | extracted |
| R3: Mcs margin while integrating | at least 0 V | 0.12 V | ss_cold | headroom | extracted |
| R3: vcas window around 0.25 V | low edge at most 0.25 V, high edge at least 0.25 V | 0.061 to 0.404 V | ff_hot, ss_cold | headroom | extracted |
| R4: sink output resistance at col = 0.25 V | at least 200 MOhm | 28.8 MOhm, missed | ff_hot | headroom | schematic |
| R5: held Vs with two more buffers on shs | at most 0.1 % | 0.035 % | ss_cold | skew | extracted |
| R6: conductance of the 255 unselected rows | at most 2 nS | 0.0036 nS | ff_hot | headroom | not in the bench |
| R8: follower gain change over the swing | at most 0.5 % | 0.40 % | ff_hot | follower | schematic |
| S1: gain change from half to full swing at 4 us | within 4 % | 3.66 % | ff_hot | swing | extracted |
| T1: Zero loop phase margin, broken at the sink's gates | at least 60 deg | 63.8 deg | ss_cold | zloop | extracted |
| V1: dark Vr at 4 us, 3 sigma about the mean, 30 samples | -50 to +150 mV | +20.4 to +32.9 mV | tt | darkmc | extracted |
| V1: dark Vr and Vs at 4 us with fd and the held gates moved by 3 sigma | -50 to +150 mV | -7.8 to +59.7 mV | tt near, ff_hot far | dark | extracted |
| V1: lit gain change with fd moved by 3 sigma | within 4 % | 1.30 % | tt, near | dark | extracted |

The one missed row is the project's own and stands in signoff/pending: the
sink's output resistance is out of reach with vrst at 0.3 V after three
recorded attempts (design notes). The drawn core passes DRC with zero errors
in KLayout and Magic and matches its schematic in netgen (signoff/colcore.toml,
SIGNOFF PASS in the same run, gain_1us 11.56 to 14.73 with the core
extracted). Its extraction adds 923 fF of wiring (colcore.wiring_fF). The
headroom bench reads the pixel's margins in columns with the extracted core
and sweeps the sink as a schematic of its own, and the follower bench sweeps
one follower alone (R4, R8).

The gain rows read the specification's figure. The dark-referenced gain
beside it differs by more than 1 % wherever the black level matters against
the row's output: at 1 us the black level is -1.6 to +3.9 mV (the 1 us gain
is 14.41 against 13.83 dark-referenced at tt), and at 4 us 8.9 to 25.6 mV
(gain ratio 14.82 against 14.55 at tt). The black level is mostly fd drooping
between the windows, which the model carries.

With the Zero the dark spread at 4 us, over the corners, both row-line ends
and 3 sigma of reset noise, pair mismatch and the noise sampled on the held
gates, is -7.8 to +59.7 mV, against -56.9 to +153.5 mV before, inside the
window with 40 mV to spare at each end. The reset pair is now an
nfet_01v8_lvt pair, whose overdrive reaches 0.23 V at the crossed corner
fs, 1.98 V, 85 C where the nfet_01v8 pair had 0.084 V (`make crossed`, run
outside CI with the schematic core, doc/crossed_corners.csv: every row of
the crossed corners is met but the sink resistance).

Noise and electron-referred figures come from the noise bench of the same
run, which holds the sink's gates at the level of a replica in Zero through
1 GH, measures the fd capacitance from the admittance of fd in a short .ac,
and splits the 4 us noise by block from the netlist that it ran.

| Corner | fd capacitance | Conversion gain | Noise at Tch = 4 us | Pixel | Sink output units | Sink reference | Rest | fd reset noise |
|---|---|---|---|---|---|---|---|---|
| tt | 57.2 fF | 2.80 uV/e- | 20.2 uV, 7.2 e- | 31 % | 57 % | 7 % | 5 % | 299 uV |
| ss_cold | 61.8 fF | 2.59 uV/e- | 17.8 uV, 6.9 e- | 29 % | 56 % | 9 % | 6 % | 267 uV |
| ss_hot | 55.3 fF | 2.90 uV/e- | 22.9 uV, 7.9 e- | 31 % | 59 % | 6 % | 4 % | 333 uV |
| ff_hot | 54.6 fF | 2.93 uV/e- | 22.7 uV, 7.7 e- | 32 % | 59 % | 5 % | 4 % | 333 uV |

The shares are of the noise power. Before the Zero the 4 us noise was 32.6
to 37.2 uV (11.1 to 12.9 e-), 42 % of it from the sink's reference. The
share left to the reference (its units and cascode, and xp1, which sets vbp
and through it the cascode's gate) comes through those biases and through the
open reference switch, which the bench does not separate. The followers give
under 0.03 %. A smaller fd is now
the lever for electron noise, since the Zero holds the dark level.

Five planted faults, each a patch under tests/faults/ applied to a copy, are
caught in the same run: the follower's body on vdd (R8's flat-gain row, on
the follower bench), the column line's wire load entered as 1p (the model's
Ctot grows and gain_1us fails at ss_hot, 8.90), Integrate s one clock short
and az still high on the clock that caprst rises (logic bench, 46990 and 1267
failures), and the sink dummies' drains left open in the layout (LVS).

CI takes 51 minutes on this 8-core machine, past the 30 minutes that the
specification aims at: `bash .ci/run` on a clean clone of commit aeb521f with
an empty HOME ran pytest (287 passed) in 145 s, the core's configuration in
71 s and the whole column in 2756 s (303 CPU-minutes, of which the
specification check 2596 s and the faults 158 s). The design notes (CI time
of the sequenced benches) give where the time goes, and signoff/pending
lists it.

## Conditions on the array

The figures hold with these parts of the array as the benches model them.

| Item | Bench model |
|---|---|
| rst and rst_b row drivers | sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, which sets the reset injection at both ends of the line |
| az and azhold | sky130_fd_sc_hd__buf_2 from the sequencer, local to the column |
| Row lines | 1 kOhm and 1 pF in eight sections, pixel near the driver or at the far end |
| tg row driver | sky130_fd_sc_hd__buf_4 |
| Column line | 800 Ohm and 500 fF, selected pixel at the far end |
| col to fd coupling | 0.01 fF in the benches; at most 0.15 fF for the gain ratio (model) |
| vcas | 0.25 V, inside the window of every corner (0.061 to 0.404 V over the four) |
| ibias | 1 uA from vdd |
| vrst | 0.3 V behind 200 Ohm |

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
