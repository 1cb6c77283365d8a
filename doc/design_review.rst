Design review
=============

The plan of the column was read against the specification by reviewers who
had no part in it. Each fault below was shown with a failing case and fixed
in the plan before the cells were written. A second reading of the plan added
the cases S1 to S3. After the first cut had run at every corner, its figures
and the plan of the drawn core were read again, which added V1 to V7. The
crossed corners, run once outside CI, added X1 and X2. With every locked row
met, the built column and the plan of its auto-zero were read once more,
which added D1 to D5 on the built column and A1 to A4 on the plan, and a
trial of the Zero on a scratch copy of the column added T1. H1 and B1 were
met while the Zero was built. The column with the Zero and the plan for a
smaller fd were read again, which added N1 to N4 on the plan and D6 to D8 on
the column as built. No limit of the specification was eased.

Severity is *fatal* (the column cannot do its job), *serious* (a limit is
missed at some corner) or *minor*.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A PMOS reset assumed a threshold near 0.5 V. The kit's long pfet_01v8
       has about 1.05 V, so fd resets near 0.45 V at ss_cold and 1.0 V at
       ff_hot, where a PMOS reset with its gate at 0 V is far below
       threshold. The loop would not settle within Reset.
     - fatal
     - Mrst is an nfet_01v8_lvt, gate driven 0 to vdd, body on vss. gmcell
       has a vss port.
     - ``headroom`` prints ``fd_reset`` and ``mrst_overdrive`` (at least
       0.1 V) at every corner; ``loop`` and ``startup`` at ss_cold.
   * - R2
     - Mrst's channel charge and overlap pull fd down by about 10 mV when
       it opens. At 4 us the gain of about 63 moves Vr some 0.6 V above
       vrst, which leaves no signal range.
     - serious
     - A dummy nfet on rst_b with both ends on fd takes back about half the
       channel charge. Its size was set with the row-line edge of the
       bench, and fd was made larger (S3).
     - ``column`` and ``dark`` print ``reset_offset_mv`` (held Vr less
       vrst of a dark row) at 1 us and 4 us at every corner, and
       ``review_dark_level_4us`` holds it between -50 and +150 mV at 4 us.
   * - R3
     - With vcas at 0.5 V, Mcs's drain sits near 1.6 V at ss_cold and Mcs
       leaves saturation, so gm collapses.
     - serious
     - vcas is 0.25 V.
     - ``headroom`` prints ``mcs_margin_integrate``,
       ``mrs_margin_reset``, ``mrs_margin_integrate`` (Vsd less Vdsat) and
       ``x_step_mv`` at every corner, and sweeps vcas for the window
       ``vcas_min`` to ``vcas_max`` (``review_vcas_window_low`` and
       ``review_vcas_window_high``).
   * - R4
     - A strong-inversion sink needs 0.3 to 0.66 V, but integration starts
       at vrst = 0.3 V. Its current would follow col and the ratio would
       fall to about 11.
     - fatal
     - Both sink devices are in weak inversion with a low-voltage cascode
       bias. Each matched unit is 40 um2 and a separate instance.
     - ``headroom`` sweeps the sink and prints ``sink_ro_mohm`` at 0.25 V
       and ``sink_di_na`` between the fd level and 0.3 V.
   * - R5
     - shs falling on the clock edge where caprst rises would drain Cs
       through the clamp. A start accepted on the last clock of a row has
       the same race with rst.
     - serious
     - One all-open clock follows each integration, a start is taken only
       after one Hold clock, and every switch output comes from a flop.
     - ``logic`` (``logic_bench``) checks every output against a reference
       model on every clock, with the all-open clocks and the ignored
       starts. ``skew`` runs a lit 1 us row with two more kit buffers in the
       shs path beside the normal one and prints ``vs_change_pct``
       (``review_shs_skew``, at most 0.1 %).
   * - R6
     - With short Mrs devices the 255 unselected rows leak tens of nA and
       add 70 to 260 nS at ff_hot. The 4 us gain drops by up to 21 %.
     - serious
     - Mrs and Mrst are 0.5 um long.
     - ``headroom`` sweeps the unselected rows alone and prints
       ``offrows_ns`` and ``offrows_di_na``; ``ratio`` at ff_hot.
   * - R7
     - The model had no effective window offset, which reads the 250 ns gain
       6 to 8 % high.
     - serious
     - The model takes the window offset d, the col-to-fd coupling, the
       column current against col, Ctot against col and the fd level at
       the start of the windows from block simulations at the same corner.
       d comes from two windows of a known current with the sequencer's
       edges on the kit's drivers, and reads -5.2 to +0.5 ns.
     - ``model`` at every corner prints ``offset_ns`` and the error at
       250 ns, 1 us and 4 us (``model_agreement``); known-answer tests of
       the model with a synthetic d and of the offset extraction.
   * - R8
     - A pfet_01v8_lvt follower has a VSG of 0.77 to 0.87 V at ss_cold, so
       its current source leaves saturation at the top of the swing.
     - serious
     - The follower is 160 by 0.7 um in weak inversion, with a VSG of
       0.62 V at ss_cold, and its current source is 160 by 2 um. The length
       is above 0.35 um because the shorter device's gain moved by 1.8 %
       over the swing. It was 80 um wide until the crossed corners (X1).
     - ``headroom`` sweeps the buffer into the ADC load and prints
       ``buffer_gain_change_pct`` and ``buffer_source_vsd_top``;
       ``linearity`` at ss_cold.
   * - R9
     - Reading fd before the clamp puts the col-to-fd coupling into the fd
       step and reads the 4 us gain 6 % low.
     - serious
     - A clamp phase holds col at vrst before tg rises, and the level
       before transfer is read at the end of that phase.
     - Known-answer test of the gain measurement with a step at the clamp
       edge; ``ratio`` prints ``dark_step_pct``.
   * - R10
     - A slow reset edge needs about 100 ns but the gap after Reset was one
       clock, so Clamp r would pull fd down with Mrst still on.
     - serious
     - The gap after Reset is two clocks. The reset edge is set by the row
       driver and the row line, a few ns.
     - ``column`` with the row line at ss_cold and ff_hot.
   * - R11
     - The worst-case gain was miscomputed and the MIM's edge growth at cap
       high was left out, leaving about 4 % margin.
     - minor
     - The pixel runs at 5 uA and vrst is fed through 200 Ohm in every
       bench.
     - ``column`` at ss_hot prints the gain.
   * - R12
     - Clamp r starts from the fd level and four clocks leave 0.2 to 0.5 mV
       on Cr.
     - minor
     - Clamp r is six clocks.
     - ``column`` and ``ratio`` at ff_hot print the dark Vr.
   * - S1
     - A reset offset that takes a quarter of the swing at 4 us passes every
       row, since the ratio bench needs only 50 mV of output and linearity
       runs at 1 us.
     - serious
     - The dark Vr at 4 us is a row of the project's configuration, and a
       4 us row whose held signal ends within 10 % of vrst + 0.4 V must keep
       the gain of a small packet within 4 %.
     - ``review_dark_level_4us`` (bench ``dark``) and
       ``review_full_swing_4us`` (bench ``swing``) at every corner.
   * - S2
     - kT/C noise sampled on fd when Mrst opens (0.41 mV rms on 25 fF) is
       multiplied by the 4 us gain. A +2 sigma row near the bottom of the
       Vr window drives the sink out of saturation and CDS no longer
       cancels the offset. Transient benches are silent and cannot show it.
     - serious
     - Taken up as V1, which adds the mismatch of the reset pair.
     - As V1.
   * - S3
     - The injection dummy would be tuned to a fast single-pixel edge,
       while a row line of 256 pixels is several times slower at its far
       end.
     - serious
     - Every sequenced bench drives rst, rst_b and tg through an estimated
       row line (1 kOhm and 1 pF in eight sections) from kit row drivers.
       Mcs was doubled to 12 um2, which halves the injection and its
       dependence on the edge. The rst and rst_b drivers are the smallest
       kit cells (buf_1, inv_1), so their edge of about 10 ns, not the row
       line, sets the injection, and both ends of the line see the same.
     - ``dark`` runs with the pixel near the driver (``rowpos`` 0.03) and
       at the far end (1) at every corner for every dark-level row.
   * - V1
     - At Tch = 4 us the dark Vr spread over -2 to +117 mV across corners
       and row-line ends with nothing left for the closed-loop reset noise
       on fd (0.31 mV rms, about 31 mV rms at the 4 us gain near 100) or
       for the threshold mismatch of Mrst and its dummy (a dark Vr sigma of
       8.9 mV at 1 us in 30 mismatch samples at tt). A +3 sigma row near the
       driver at ss_cold passes +150 mV and a -3 sigma row at the far end at
       ff_hot falls below -50 mV, where the sink leaves saturation.
     - serious
     - The pixel current was halved to 2.5 uA, Mrst and its dummy became a
       nfet_01v8 pair, the rst drivers were made slow and the injection was
       centred. The whole spread, mean plus 3 sigma of the root sum of reset
       noise and mismatch at each corner's gain, still covers 222 mV of the
       200 mV window on the schematic. The dummy's threshold mismatch is as
       large as the reset noise, and in this kit it does not shrink with
       the dummy's size. The rows stay pending after four recorded attempts
       (design notes, Dark level at 4 us with its reserves).
     - ``darkmc`` under 30 mismatch samples at tt (3 sigma about the mean,
       met); ``dark`` at every corner and both row-line ends with the plus
       and minus 3 sigma offsets added to fd after Mrst opens (not met).
   * - V2
     - fd is about 66 fF, so 32 uV at fd is about 13 e- rms. Nothing
       reported the noise in electrons, which is how a low-light sensor is
       judged.
     - serious for the product, no limit
     - The noise bench measures the fd capacitance and prints the
       conversion gain and the noise in electrons. The column bench prints
       the capacitance that its packet implies.
     - ``noise`` figures ``cfd_ff``, ``conversion_uv_per_e`` and
       ``noise_e``; ``column`` figure ``cfd_implied_ff``.
   * - V3
     - A retarget to a 1 us gain of 14 at tt would give about 10.2 to 11 at
       ss_hot before extraction, since the worst corner reads 0.79 of tt and
       a lower current widens that.
     - serious
     - The target is about 12 at the worst corner on the extracted core.
       ibias is 1 uA, so the pixel runs at 2.5 uA.
     - ``gain_1us`` on the extracted core at every corner, in both
       configurations.
   * - V4
     - With the lvt reset pair the dark window still needed about 230 mV
       of its 200 mV, and the dark Vs, below Vr by the transfer gate's own
       step, was not counted.
     - serious
     - Matched nfet_01v8 pair (the smaller mismatch slope), the window
       checked per corner at that corner's gain for Vr and Vs.
     - As V1.
   * - V5
     - Lowering gm by running Mcs at a lower gm/ID at 5 uA raises its Vdsat
       by about 0.1 V, which Mcs's 20 mV margin at ss_cold cannot spare, and
       raises the sink-dominated noise as 1/gm.
     - serious
     - The gain is lowered by the pixel current, with the sink following
       ibias. Mcs keeps its size.
     - ``headroom`` (``review_mcs_saturation``) and ``noise`` at every
       corner.
   * - V6
     - A lower pixel current slows the reset loop. Start-up from col at a
       rail took 223 ns at ss_hot and would take about 420 to 540 ns at 0.4
       of the current.
     - serious
     - The current is 0.5 of the first cut's, and the start-up cases are
       unchanged.
     - ``startup`` at every corner (``reset_startup``).
   * - V7
     - The whole CI run of the first cut took 35 minutes in a clean clone
       (174 CPU-minutes), most of it in the sequenced benches, before
       extraction, the core's configuration and the faults were added.
     - serious
     - The 40 MHz clock reaches the sequencer's adc bridge from its 100 Ohm
       source without a kit buffer, the sequenced benches take steps of up
       to 1 ns, the ratio bench runs once a corner, and rows that no figure
       needs were cut.
     - The CI log prints each configuration's wall time.
   * - X1
     - At slow pfet with fast nfet (sf), -20 C and 1.62 V the 80 um
       follower's VSG is 0.71 V, its current source is left 0.225 V, and
       the follower's gain changes by 1.02 % over the swing.
     - serious
     - The follower is 160 um wide: 0.28 % there and 0.42 % at worst over
       the twelve corners of both runs.
     - ``make crossed`` (doc/crossed_corners.csv); ``headroom`` at every
       corner.
   * - X2
     - At fast pfet with slow nfet (fs), 85 C and 1.98 V the pixel's VSG is
       0.91 V and Mrst's threshold at the fd level 0.83 V, so Mrst's
       overdrive is 0.084 V against R1's 0.1 V. The loop still settles
       (78.6 deg, 284 ns).
     - serious
     - A 1 um long Mrst gave 0.114 V but widened the dark spread of V1 from
       210 to 246 mV. With the Zero holding the dark level, Mrst and its
       dummy are an nfet_01v8_lvt pair: 0.231 V there, and less mismatch on
       fd than the nfet_01v8 pair.
     - ``make crossed``; ``headroom`` (``review_reset_overdrive``) at the
       locked corners.
   * - D1
     - The benches judged the lit row's CDS output over its fd step, each
       less a dark row's, and the specification's figure they printed was
       low: the level before the transfer was read 2 ns before tg crossed
       half the supply, after the tg line had already lifted fd by 0.55 mV
       (``column``, ss_cold). The 1 us gain read 13.54 where it is 14.79,
       and the gain ratio 13.50 against 13.6.
     - serious
     - fd before the transfer is read before tg leaves its level by 1 % of
       the supply. Every binding gain row reads (Vs - Vr) over the lit
       row's own fd step, and the dark-referenced gain is printed beside
       it. The difference is the black level, which the datasheet states.
     - Known-answer tests with a slow tg edge and with a dip before it
       (tests/test_benchpost.py); ``column`` and ``ratio`` print ``gain``
       and ``gain_dark``, ``ratio`` and ``ratio_dark``, and the black level.
   * - D2
     - The sink's two reference units gave 42 to 63 % of the 4 us noise
       power through an unfiltered mirror, and the noise bench printed only
       the total.
     - serious for the product, no limit missed
     - The Zero holds the output units' gates off the reference while the
       windows integrate. The noise bench holds them at the Zero level and
       prints each block's share.
     - ``noise`` at every corner: ``noise_sink_reference_pct`` and the other
       shares.
   * - D3
     - The dark bench took the reset noise and the mismatch sigma from
       tables typed in from other runs, which follow no change of the pixel
       or the sink.
     - serious
     - The dark bench is a command that measures its reserves at its own
       corner: the reset noise and the Zero's sampled gate noise from
       ``.noise``, and the reset pair's mismatch as the spread of fd's
       frozen step over 30 fixed-seed samples of Mrst opening.
     - ``dark`` at every corner and both row ends.
   * - D4
     - The row time was read where the outputs entered the 1 mV band, which
       was 3.4 ns before shs opened, during the ramp.
     - minor
     - The row time is the opening of the last sample switch plus the
       followers' settling after it.
     - Known-answer test of an output that ends its ramp inside the band;
       ``column`` and ``ratio``.
   * - D5
     - Four of the seven linearity rows inside the swing lay in its top
       quarter, so the fit weighted the top.
     - minor
     - Packets in even steps of fd over the swing.
     - ``linearity`` at every corner.
   * - A1
     - On a small fd the 3 sigma frozen error moves the pixel's gm by 5 to
       7 %, against review_dark_gain_shift's 4 %; the Zero removes it from
       the dark level, not from the bias.
     - serious
     - fd stays at 57 fF in this version. A smaller fd is sized from this
       row, with one of the two reopened trades (a smaller fd or the lvt
       reset pair) taken at a time.
     - ``dark`` (``review_dark_gain_shift``) at every corner and both row
       ends.
   * - A2
     - No bench would see the held gates' noise: transients are silent, the
       fd shifts come before the Zero and cancel, and a ``.noise`` with the
       gates open leaves them near 0.1 V, which reads about half the noise.
     - serious
     - The noise bench holds the gates at a Zero replica's level through
       1 GH and checks that they sit there. The dark bench adds 3 sigma of
       the Zero loop's noise on the gates after az opens.
     - ``noise`` (``gate_level``) and ``dark`` (the gate row).
   * - A3
     - The plan's Zero budget had az's injection at a third of its value,
       took the settling from the wrong step and left out the Clamp r step
       that the col to fd coupling carries onto fd.
     - minor
     - az has a half-size dummy on the gates, and the Zero runs ten clocks.
     - ``dark`` at every corner.
   * - A4
     - On a 15 fF fd the reset noise moves the gain from row to row by about
       1 % rms, as much as shot noise for a full-scale 250 ns row.
     - minor
     - On this version's 57 fF fd it is about 0.36 % rms (the dark bench's
       gain change per mV of fd at tt times the reset noise), 0.6 of the
       shot noise of a full-scale row at 250 ns, which the datasheet states.
       The model's curves leave it out until fd shrinks.
     - ``dark`` (``plus_gain_change_pct``) and ``noise``
       (``fd_reset_noise_uv``) at every corner.
   * - T1
     - The first Zero loop had 32 to 36 degrees of margin, crossing near
       5.5 MHz with the sink cascode's source as the second pole, and rang
       with a 150 ns period, so a Zero of ten clocks left the dark Vr moving
       by 23 mV per mV on fd.
     - serious
     - The cascode is 40 by 1 um (was 80 by 4). The loop has 63 to 70
       degrees.
     - ``zloop`` at every corner (``review_zero_phase_margin``, at least
       60 degrees).
   * - H1
     - When the gates rejoin the reference in Hold, charge sharing lifts
       ibias, xp1 carries it into vbp, and both held outputs move together
       by 0.25 to 0.7 mV for some 300 ns.
     - minor
     - A full-size dummy of the reference switch on the gates gives back the
       switch's charge: 0.01 to 0.12 mV on the schematic. The drawn azhold
       line still couples 0.17 fF onto the gates, which leaves 0.06 to
       0.34 mV on the drawn core, common to both outputs, so the sequenced
       benches keep their rows 300 ns further apart. A filter on xp1's gate
       held the outputs better but added 2.2 uV of noise at 4 us and was not
       kept (design notes, Held outputs when the gates rejoin the
       reference).
     - ``column`` and every sequenced bench, whose posts require the
       outputs to stay within 0.25 mV over the 200 ns before they are read.
   * - B1
     - A bench that reaches the gates inside a core placed within the
       column (xcol.xcore.xsink.ng) finds no such net in the drawn core,
       whose sink nets are named xsink_ng. ngspice then makes a new,
       unconnected node: the noise bench read 11.3 uV, the gates unheld, and
       the run went on.
     - serious
     - The noise and Zero loop benches place the column's parts themselves,
       so the core's nets are reached as signoff names them; the command
       benches rename the nets for a drawn core; the noise post checks the
       held gates against the Zero replica.
     - ``noise`` and ``zloop`` with the core extracted; tests/test_decks.py.
   * - N1
     - ngspice puts gmin (1e-12 S) across every junction, and fd has four, so
       fd drooped by 31 to 98 uV/us in the benches where the kit's leakage
       gives 0.03 to 23 uV/us. That made most of the 4 us black level, which
       the datasheet put down to the transfer gate, and on a 16 fF fd it
       would take the gain ratio past its upper limit at ff_hot.
     - serious
     - Both configurations set gmin=1e-15. Every operating point converges,
       the figures that moved are listed in the design notes (gmin on fd and
       the held gates), and the documents give the black level from the
       kit's leakage.
     - Every bench at every corner in the whole run; the gmin comparison of
       the design notes (ss_cold and ff_hot).
   * - N2
     - Without the droop the gain ratio was 13.89 at ss_cold, 2 % inside its
       limit, and the smaller fd costs about 1.5 % more through the col to fd
       coupling.
     - serious
     - The held gates follow col less: the units' drains sit at 0.19 V
       (cascode diode 1.5 by 4 um), where their gate-drain coupling is less
       than half. A 60 nA pedestal lifts col in the windows, away from the
       sink's knee. A hold capacitor on the gates gave more but slowed
       start-up past 400 ns and was taken out (design notes, The 4 us gain
       bought back). The model bench prints the loss terms of the 4 us gain.
     - ``ratio`` at every corner (at least 14.0 aimed for), ``model``
       (``loss_4us_*``), ``zloop``.
   * - N3
     - A CPU budget per bench could not be met with the levers named: a
       sequenced run costs about 5.8 CPU-s per simulated microsecond.
     - minor
     - The budget is a ratio on one machine: the whole column at most 60 %
       of the CPU time of commit 126205e, measured in one session.
     - ``make signoff`` prints each configuration's CPU time; the design
       notes, CI time against commit 126205e.
   * - N4
     - A lever that lowers the sink's gm or adds gate capacitance slows the
       Zero loop, and ten clocks might not settle it.
     - minor
     - The sink kept has no lever that lowers the loop's gm; the cascode
       diode moves the crossing little (64 degrees at ss_cold on the
       schematic). A hold capacitor lowered the crossing to 4.0 MHz and
       raised the margin, but was taken out for start-up.
     - ``zloop`` and ``dark`` at every corner.
   * - D6
     - The drawn azhold line coupled 0.165 fF onto the held gates and
       azhold_b 0.024 fF, so the held outputs moved by up to 0.34 mV in
       Hold and every sequenced bench kept its rows 300 ns further apart.
     - minor
     - The two lines now couple 0.065 fF each, and vbp crosses the switch row
       under a shield (caprst put 0.161 fF onto it). With those the drawn
       core settled with rows 300 ns closer. The pedestal and the smaller
       fd move the outputs more (0.28 mV at ss_cold with rows closer), so
       the rows keep their spacing; signoff/pending lists it.
     - ``signoff extract`` of colcore; ``column`` of signoff/colcore.toml at
       every corner.
   * - D7
     - The pending row ci_time stated 51 minutes as a fact of the design,
       but the same commit ran in 25.5 minutes on another 8-core host.
     - minor
     - CI time is stated with its host and judged as a ratio against commit
       126205e on one machine.
     - The design notes, CI time against commit 126205e.
   * - D8
     - A fresh machine has numpy but not gdstk, matplotlib or pytest, so
       ``make column``, the README's first command, stopped at the layout
       script's import.
     - minor
     - The Makefile installs requirements.txt once (``make packages``), and
       the layout, tables, timing and pytest targets depend on it.
     - ``make packages`` into a fresh virtual environment without the
       packages.
   * - D9
     - ngspice dropped m=255 on gmcell's X instance, so every bench carried
       one unselected row; with all 255, gain_1us read 9.60 at ss_hot.
     - serious
     - Each device takes m; Mrs 1.5 um; clamp through Reset's first clock.
     - ``offrows``, ``column``, ``startup``.
   * - D10
     - The datasheet gave vcas 0.149 to 0.357 V, but gain_1us reads 8.36 at
       0.357 V, ss_cold; the ratio lacked its packets (0.04 fC: above 18.4 at
       85 C).
     - serious
     - vcas 0.25 V; packets stated.
     - ``column``, ``ratio``, run once moved.
