# discas

discas is a charge-domain sampling pixel column for a SKY130 low-light image
sensor. Every pixel holds a PMOS transconductor (a Gm cell) whose gate is the
floating diffusion. During a row read the selected pixel's current, less the
column sink current, is integrated on a 2 pF capacitor for a charging period
Tch. The reset level is integrated on Cr and the signal level on Cs, so the
correlated double sample Vs - Vr grows as gm·Tch/C and the pixel's gain is set
by Tch alone, from about 4 at 250 ns to about 56 at 4 us at the typical corner. The technique follows
Ge and Theuwissen, *A 0.5 e- Temporal Noise CMOS Image Sensor With
Gm-Cell-Based Pixel and Period-Controlled Variable Conversion Gain* (IEEE
Trans. Electron Devices, 2017), Sections II and III.

```
 vdd ──┬───────────────────────────────────────────────┐
       │ gmcell (selected row; 255 more rows on col)   │
  fd ─┤ Mcs  pfet_01v8 12/1                            │
  rs ─┤ Mrs  pfet_01v8 4/0.5 cascode (vcas)            │
       │                                               │
 col ──┴──┬── Mrst nfet_01v8 0.6/0.5 (rst) ── fd, dummy nfet_01v8 on rst_b
          │ ─────────────────── colcore (drawn) ──────────────────────
          ├── sink: weak-inversion nfet cascode, 2.5 uA from ibias = 1 uA
          ├── shbank: TG(shr) ── Cr 2 pF    TG(shs) ── Cs 2 pF
          │           TG(caprst) ── vrst
          cr ── buffer (pfet_01v8_lvt follower) ── vr_out ── 1 kOhm ── 2 pF
          cs ── buffer (pfet_01v8_lvt follower) ── vs_out ── 1 kOhm ── 2 pF

 clk 40 MHz, start, tch[7:0] ── row_sequencer (SystemVerilog) ── rst, tg, caprst, shr, shs
```

![colcore layout](doc/colcore_layout.png)

The column core (colcore) is drawn by layout/colcore.py as a strip of 19.8 by
367.3 um that fits two pixel pitches. From the array end it holds the sink
(seven 16 by 2.5 um units in one row, dummy O O R O R O O dummy), the
switches (shr and shs drawn as mirror images), Cr and Cs as four 0.5 pF MIM
units each in the order R S S R R S S R with a dummy unit at each end and a
shield between units, and the two 160 um followers mirrored side by side,
each in its own n-well tied to its output. The pixel (gmcell) stays a
schematic.

The row sequencer makes the reset, transfer, clamp and sample pulses of a row
from an 8-bit count of the 40 MHz clock. In every transistor bench it runs in
ngspice through d_cosim (Icarus), and its outputs reach the switches through
sky130_fd_sc_hd drivers and estimated row lines.

The gain of a row is Vs - Vr at the ADC loads divided by the fd step, the fd
level at the end of Settle less its level at the end of Clamp s. Both are
taken relative to a dark row (an empty packet) at the same Tch, which removes
the transfer gate's own feedthrough and the fd drift between the two windows.

## Results

Worst value over the corners tt, ss_cold, ss_hot and ff_hot, from one whole
`make signoff` of this design (`signoff run` of signoff/colcore.toml, then of
signoff/discas.toml). In both configurations the core is simulated as
extracted from its layout by Magic (capacitance only), and the pixel, the
unselected rows and the column line are schematics with estimated wire loads.
signoff's tables call such a row "met on the schematic" because the pixel is
one. The rows from R1 on are the project's own, from the design review. The
datasheet (doc/datasheet.md) gives min, typical and max of every figure.

| Row | Limit | Worst | Corner | Bench | Core |
|---|---|---|---|---|---|
| Gain at Tch = 1 us, tt (main function) | at least 10 | 14.18 | tt | column | extracted |
| Gain at Tch = 1 us, every corner | at least 10 | 11.16 | ss_hot | column | extracted |
| Gain ratio, Tch = 4 us against 250 ns | 13.6 to 18.4 | 14.52 | ss_cold | ratio | extracted |
| Full CDS row at Tch = 4 us, outputs settled within 1 mV | at most 10 us | 9.11 us | ff_hot | ratio | extracted |
| Input-referred noise at Tch = 4 us, estimate from .noise | at most 80 uV | 37.2 uV | ss_hot | noise | extracted |
| Nonlinearity at Tch = 1 us over 0.4 V | at most 4 % | 2.40 % | ss_hot | linearity | extracted |
| Gain sigma over mean at Tch = 1 us, 30 samples | at most 3 % | 0.98 % | tt | column | extracted |
| Power over a sequenced row | at most 0.8 mW | 0.105 mW | tt | column | extracted |
| Model against transistors at 250 ns, 1 us and 4 us | at most 5 % | 3.05 % | ff_hot | model | model against extracted |
| Reset loop phase margin | at least 60 deg | 84.0 deg | ff_hot | loop | extracted |
| Reset start-up from the worst fd and col states | at most 400 ns | 349 ns | ss_cold | startup | extracted |
| Sequencer testbench failures | 0 | 0 | | logic | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | Icarus |
| Sequencer setup slack, slow and fast, 5 % derate | at least 0 | 6.55 ns | | flow | routed |
| Sequencer hold slack, slow and fast, 5 % derate | at least 0 | 0.252 ns | | flow | routed |
| Sequencer routing and DRC violations | 0 | 0 | | flow | routed |
| Stretch: noise at Tch = 4 us | at most 40 uV | 37.2 uV | ss_hot | noise | extracted |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.11 us | ff_hot | column | extracted |
| R1: Mrst overdrive, loop closed | at least 0.1 V | 0.19 V | ff_hot | headroom | extracted |
| R2: dark Vr at 4 us, near and far on the row line | -50 to +150 mV | +71.5 mV | tt, near | dark | extracted |
| R3: Mcs margin while integrating | at least 0 V | 0.12 V | ss_cold | headroom | extracted |
| R3: vcas window around 0.25 V | low edge at most 0.25 V, high edge at least 0.25 V | 0.061 to 0.404 V | ff_hot, ss_cold | headroom | extracted |
| R4: sink output resistance at col = 0.25 V | at least 200 MOhm | 29.1 MOhm, missed | ff_hot | headroom | schematic |
| R5: held Vs with two more buffers on shs | at most 0.1 % | 0.036 % | ss_cold | skew | extracted |
| R6: conductance of the 255 unselected rows | at most 2 nS | 0.0034 nS | ff_hot | headroom | not in the bench |
| R8: follower gain change over the swing | at most 0.5 % | 0.40 % | ff_hot | headroom | schematic |
| S1: gain change from half to full swing at 4 us | within 4 % | 2.78 % | ff_hot | swing | extracted |
| V1: dark Vr at 4 us, 3 sigma about the mean, 30 samples | -50 to +150 mV | +6.2 to +126.6 mV | tt | darkmc | extracted |
| V1: dark Vr and Vs at 4 us with fd moved by 3 sigma | -50 to +150 mV | -56.9 to +153.5 mV, missed | ss_cold, tt, near | dark | extracted |
| V1: lit gain change with fd moved by 3 sigma | within 4 % | -5.44 %, missed | ff_hot, near | dark | extracted |

The first cut carried no estimated wire load inside the core, so nothing was
taken out when it was drawn. The extraction adds 895 fF of wiring
(colcore.wiring_fF of the same run), about 167 fF of it on each of cr and cs,
and the column line's estimate (800 Ohm and 500 fF) stays.

The headroom bench reads the pixel's margins in columns with the extracted
core, and sweeps the sink and a follower as schematics of their own (R4,
R8). The drawn core itself passes DRC with zero errors
in KLayout and Magic and matches its schematic in netgen (signoff/colcore.toml,
SIGNOFF PASS in the same run).

The model (discas/model.py) integrates the charge balance on col with the
pixel current against fd, the column current against col, Ctot against col,
the window offset d and the col to fd coupling, all from block simulations
that the model bench makes at the same corner. It runs the period sweeps,
the sinc and CDS transfer, the noise from .noise spectra and the
photon-transfer curves of the datasheet (`make curves`, not run in CI).

The three missed rows are the project's own and stand in signoff/pending. The
sink resistance is out of reach with vrst at 0.3 V after three recorded
attempts. The dark window with its 3 sigma reserve spans 210 mV against the
200 mV that the rows allow, after four recorded attempts. The 3 sigma is the
root sum of the fd reset noise of the noise bench and the mismatch of the
darkmc samples. The reset dummy's threshold mismatch is as large as the reset
noise, and in this kit an nfet dummy's charge error does not shrink with its
size. Both analyses are in the design notes. The crossed corners (`make
crossed`, run once outside CI, doc/crossed_corners.csv) found the follower
short at slow pfet, cold and 1.62 V, which the 160 um follower mended, and
Mrst's overdrive at 0.084 V at fast pfet with slow nfet, 1.98 V and 85 C,
which stays listed.

Electron-referred figures come from the noise bench, which measures the fd
capacitance from the admittance of fd in a short .ac, and from the same run.

| Corner | fd capacitance | Conversion gain | Noise at Tch = 4 us | fd reset noise |
|---|---|---|---|---|
| tt | 57.4 fF | 2.79 uV/e- | 32.6 uV, 11.7 e- | 312 uV |
| ss_cold | 62.0 fF | 2.58 uV/e- | 28.6 uV, 11.1 e- | 278 uV |
| ss_hot | 55.4 fF | 2.89 uV/e- | 37.2 uV, 12.9 e- | 345 uV |
| ff_hot | 54.7 fF | 2.93 uV/e- | 36.9 uV, 12.6 e- | 347 uV |

The column bench's 0.4 fC packet implies 57 to 65 fF on fd over the corners
(`cfd_implied_ff`), which agrees with the .ac figure to within 7 %. A smaller
fd is the lever for electron noise, and it trades against the dark level,
since injection and reset noise grow as fd shrinks.

Four planted faults, each a patch under tests/faults/ applied to a copy, are
caught in the same run: the follower's body on vdd (R8's flat-gain row), the
column line's wire load entered as 1p (the model's Ctot grows and gain_1us
fails at ss_hot), Integrate s one clock short in the sequencer (logic bench)
and the sink dummies' drains left open in the layout (LVS).

## Conditions on the array

The figures hold with these parts of the array as the benches model them.

| Item | Bench model |
|---|---|
| rst and rst_b row drivers | sky130_fd_sc_hd__buf_1 and inv_1, an edge of about 10 ns, which sets the reset injection at both ends of the line |
| Row lines | 1 kOhm and 1 pF in eight sections, pixel near the driver or at the far end |
| tg row driver | sky130_fd_sc_hd__buf_4 |
| Column line | 800 Ohm and 500 fF, selected pixel at the far end |
| col to fd coupling | 0.01 fF in the benches; at most 0.17 fF for the gain ratio (model) |
| vcas | 0.25 V, inside the window of every corner (0.061 to 0.404 V over the four) |
| ibias | 1 uA from vdd |
| vrst | 0.3 V behind 200 Ohm |

## Use

Two commands on a fresh machine. The first builds the layout and runs the
whole column at the typical corner, one dark and one lit row at Tch = 1 us,
and prints its figures. The second installs what the tests need and runs
them with the whole sign-off of both configurations.

```
make column
bash .ci/run
```

`make test` runs the same tests once the Python packages are installed
(`python3 -m pip install -r requirements.txt`). `make layout` writes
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
| benches/ | ngspice decks: column, ratio, linearity, swing, dark, darkmc, skew, noise, loop, startup, headroom; benches/model holds the model bench's decks |
| discas/ | measurement code (measure, benchpost), the model (model) and its bench (modelbench), curves, the logic bench (logic), crossed corners (crossed), timing plot and the sizing tables (tables) |
| signoff/ | sign-off configurations, locked limits, pending list |
| doc/ | datasheet, design review, design notes, plots and the recorded CSVs |
| tests/ | pytest tests, their cases and planted faults |
