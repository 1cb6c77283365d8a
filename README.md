# discas

discas is a charge-domain sampling pixel column for a SKY130 low-light image
sensor. Every pixel holds a PMOS transconductor (a Gm cell) whose gate is the
floating diffusion. During a row read the selected pixel's current, less the
column sink current, is integrated on a 2 pF capacitor for a charging period
Tch. The reset level is integrated on Cr and the signal level on Cs, so the
correlated double sample Vs - Vr grows as gm·Tch/C and the pixel's gain is set
by Tch alone, from 4 at 250 ns to over 60 at 4 us. The technique follows Ge and
Theuwissen, *A 0.5 e- Temporal Noise CMOS Image Sensor With Gm-Cell-Based Pixel
and Period-Controlled Variable Conversion Gain* (IEEE Trans. Electron Devices,
2017), Sections II and III.

```
 vdd ──┬───────────────────────────────────────────────┐
       │ gmcell (selected row; 255 more rows on col)   │
  fd ─┤ Mcs  pfet_01v8 6/1                             │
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

## Results

Worst value over the corners tt, ss_cold, ss_hot and ff_hot, from the whole
`signoff run signoff/discas.toml`. Every figure below comes from the schematic
(the core is not drawn yet) and names its bench.

RESULTS_TABLE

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
| benches/ | ngspice decks: column, ratio, linearity, noise, loop, startup, headroom |
| discas/ | measurement code (measure, benchpost) and the sizing tables (tables) |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests, their cases and fixtures |
