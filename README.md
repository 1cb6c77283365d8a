# discas

discas is a charge-domain sampling pixel column for a SKY130 low-light image
sensor. Every pixel holds a PMOS transconductor (a Gm cell) whose gate is the
floating diffusion. During a row read the selected pixel's current, less the
column sink current, is integrated on a 2 pF capacitor for a charging period
Tch. The reset level is integrated on Cr and the signal level on Cs, so the
correlated double sample Vs - Vr grows as gm·Tch/C and the pixel's gain is set
by Tch alone, from about 6 at 250 ns to about 90 at 4 us. The technique follows Ge and
Theuwissen, *A 0.5 e- Temporal Noise CMOS Image Sensor With Gm-Cell-Based Pixel
and Period-Controlled Variable Conversion Gain* (IEEE Trans. Electron Devices,
2017), Sections II and III.

```
 vdd ──┬───────────────────────────────────────────────┐
       │ gmcell (selected row; 255 more rows on col)   │
  fd ─┤ Mcs  pfet_01v8 12/1                            │
  rs ─┤ Mrs  pfet_01v8 4/0.5 cascode (vcas)            │
       │                                               │
 col ──┴──┬── Mrst nfet_01v8_lvt (rst) ── fd, dummy on rst_b
          ├── sink: weak-inversion nfet cascode, 5 uA from ibias = 2 uA
          ├── shbank: TG(shr) ── Cr 2 pF    TG(shs) ── Cs 2 pF
          │           TG(caprst) ── vrst
          cr ── buffer (pfet_01v8_lvt follower) ── vr_out ── 1 kOhm ── 2 pF
          cs ── buffer (pfet_01v8_lvt follower) ── vs_out ── 1 kOhm ── 2 pF

 clk 40 MHz, start, tch[7:0] ── row_sequencer (SystemVerilog) ── rst, tg, caprst, shr, shs
```

The row sequencer makes the reset, transfer, clamp and sample pulses of a row
from an 8-bit count of the 40 MHz clock. In every transistor bench it runs in
ngspice through d_cosim (Icarus), and its outputs reach the switches through
sky130_fd_sc_hd drivers and estimated row lines.

The gain of a row is Vs - Vr at the ADC loads divided by the fd step, the fd
level at the end of Settle less its level at the end of Clamp s. Both are
taken relative to a dark row (an empty packet) at the same Tch, which removes
the transfer gate's own feedthrough and the fd drift between the two windows.

## Results

Worst value over the corners tt, ss_cold, ss_hot and ff_hot, from a whole
`signoff run signoff/discas.toml` of this version. Every figure comes from the
schematic, since the core is not drawn yet, and the bench that made it is
named beside it. The last four rows are the project's own, from the design
review (doc/design_review.rst).

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Gain at Tch = 1 us, tt (main function) | at least 10 | 26.1 | tt | column |
| Gain at Tch = 1 us, every corner | at least 10 | 20.6 | ss_hot | column |
| Gain ratio, Tch = 4 us against 250 ns | 13.6 to 18.4 | 14.85 | ss_cold | ratio |
| Full CDS row at Tch = 4 us, outputs settled within 1 mV | at most 10 us | 9.12 us | ss_hot | ratio |
| Input-referred noise at Tch = 4 us, estimate from .noise | at most 80 uV | 32.1 uV | ss_hot | noise |
| Nonlinearity at Tch = 1 us over 0.4 V | at most 4 % | 1.17 % | ss_hot | linearity |
| Gain sigma over mean at Tch = 1 us, 30 samples | at most 3 % | 1.04 % | tt | column |
| Power over a sequenced row | at most 0.8 mW | 0.114 mW | tt | column |
| Reset loop phase margin | at least 60 deg | 82.3 deg | ss_hot | loop |
| Reset start-up from the worst fd and col states | at most 400 ns | 223 ns | ss_hot | startup |
| Stretch: noise at Tch = 4 us | at most 40 uV | 32.1 uV | ss_hot | noise |
| Stretch: full CDS row at Tch = 1 us | at most 3.5 us | 3.12 us | tt | column |
| Dark Vr less vrst at 4 us, pixel near and far on the row line | -50 to +150 mV | +117 mV | ss_cold, near | ratio |
| Gain change from half to full swing at 4 us | within 4 % | 2.88 % | ff_hot | swing |
| Follower gain change over the swing (plan budget) | at most 0.5 % | 0.39 % | ss_cold | headroom |
| Sink output resistance at col = 0.25 V (plan budget) | at least 200 MOhm | 13.8 MOhm, missed | ss_hot | headroom |

The model, the sequencer's sign-off bench and flow, and the drawn core are
not built yet. signoff/pending lists them with every figure still missed.

## Use

Two commands on a fresh machine. The first runs the whole column at the
typical corner, one dark and one lit row at Tch = 1 us, and prints its
figures. The second installs what the tests need and runs them with the whole
sign-off.

```
make column
bash .ci/run
```

`make test` runs the same tests once the Python packages are installed
(`python3 -m pip install -r requirements.txt`). `make tables` writes the gm/ID
and driver delay tables that the cell sizes cite, under build/tables.

The project needs `signoff`, the sign-off command of this design flow, with
ngspice 45 (d_cosim and Icarus), Icarus Verilog 13 and the sky130A PDK under
`$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. A
run that ends `SIGNOFF OPEN` has failed items, each listed with its reason in
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | gmcell, sink, shbank, buffer, and the levels colcore and column |
| rtl/ | row_sequencer and its d_cosim wrapper, Icarus testbench |
| benches/ | ngspice decks: column, ratio, linearity, swing, noise, loop, startup, headroom |
| discas/ | measurement code (measure, benchpost) and the sizing tables (tables) |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests, their cases and fixtures |
