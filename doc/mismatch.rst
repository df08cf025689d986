Mismatch and start-up runs
==========================

The column's dark offset rests on a few devices whose spread the sign-off
benches do not show on their own: the reset device M4 held off in power-down,
the feedback capacitor Cfb (a series pair of MIMs), and the held bias nodes VBP
and VCN, which must keep their level over the 1 ms between a pixel's release
and its next transfer. The release of RST must also leave the column line
without ringing. These runs take each of them alone, or the column in a case
that CI does not simulate, and are recorded here once. They are not part of CI.

Running them
------------

You run every bench once with::

    make mismatch

The target calls ``signoff sim tests/mismatch/mismatch.toml BENCH`` for each
bench with its corner and sample count, two simulations at a time, and fails
if any run fails or misses its budget. Each run leaves its log in
``build/mismatch/BENCH.log`` and its decks in ``build/mismatch/BENCH/``. The
mismatch samples use the fixed seeds of ``signoff`` (seed N for sample N), so
the same sample number draws the same mismatch in every bench of the column.

The recorded run did not go through the target in one piece. The full target
ran ``m4_leak``, ``cfb``, ``release``, ``held_droop`` (which failed, see note
5) and ``offset_frame``, and was stopped at the start of ``offset`` to keep
within the time. The rest ran as two simulations side by side, one at a time
each::

    make mismatch MISMATCH_RUNS=held_droop MISMATCH_JOBS=1
    make mismatch MISMATCH_RUNS=offset MISMATCH_JOBS=1
    make mismatch MISMATCH_RUNS=offset_dark2 MISMATCH_JOBS=1

After the settle row gained BOOST (commit 1bb2dda), the landing run and the
two-frame offset run were made again on that circuit, side by side::

    make mismatch MISMATCH_RUNS=held_landing MISMATCH_JOBS=2
    signoff sim tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 6 --out build/mismatch/offset_frame

After the filters moved to one share a frame with the landing shares in the
settle row (commits 74186e7 and ca83458), the two runs were made once more,
side by side, the landing run with 30 samples a corner on the bias fixture
(note 9)::

    signoff sim tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 6 --out build/mismatch/offset_frame
    signoff sim tests/mismatch/mismatch.toml held_landing --corner tt,ss_cold,ff_hot --samples 30 -j 3 --out build/mismatch/held_landing

The sample counts in ``make/mismatch.mk`` are the ones that ran. Each offset
run was cut from the 30 samples of the sign-off row: ``offset_frame`` to 12,
``offset_dark2`` to 4 and ``offset`` to 2. A sigma from so few samples is
uncertain by 30 % to 70 %, so read those rows as a first look.

The configuration ``tests/mismatch/mismatch.toml`` has the library, layout
keys, SPICE settings and corners of ``signoff/tomlux.toml``, but its own benches
and no locked limits file. Its rows hold the plan's budgets, not limits of the
specification, except the 3 mV offset.

The pixel, the column load and the DDS stage are simulated from their extracted
layouts. The row driver and the column bias are schematics with estimated wire
loads. M4 and Cfb alone are the kit's devices at the sizes of the pixel
schematic, without the layout's parasitics.

Results
-------

Every figure below comes from the runs listed above, each made once. Only
``held_droop`` ran twice, because its first deck stopped with no figure.
"Extracted" means the column with its drawn cells extracted (pixel, column load
and DDS) and the row driver and column bias as schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Value
     - Budget or limit
     - Result
     - Netlist
     - Command
   * - M4 alone, power-down bias, ff_hot, 200 samples
     - current into PD (mean, sigma)
     - -81.46 fA, 0.00024 fA
     - sigma 5 fA or less (plan)
     - met, see note 1
     - schematic device
     - ``signoff sim tests/mismatch/mismatch.toml m4_leak --corner ff_hot --samples 200 -j 2``
   * - Cfb alone, tt, 200 samples
     - capacitance (mean), sigma over mean
     - 3.802 fF, 0.179 %
     - sigma 1.2 % or less (plan)
     - met, see note 2
     - schematic devices
     - ``signoff sim tests/mismatch/mismatch.toml cfb --corner tt --samples 200 -j 2``
   * - Offset, other 31 rows read for two frames, row 0 in the third, ff_hot, 12 samples (cut from 30)
     - sigma of OUT
     - 7.68 mV (409.1 to 436.5 mV) at ``reltol=1e-4`` with the held nodes
       started discharged; 11.17 mV (391.2 to 439.3 mV) in the first run at
       the default tolerance; samples 1, 3, 6 and 8 again with ``abstol=1e-15``
       and ``chgtol=1e-18``: 11.2 mV (415.7 to 441.4 mV), against 11.7 mV for
       the same four samples of the 12, see note 7
     - 3 mV (specification)
     - **missed**, see note 3
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 7 --out build/mismatch/offset_frame``
   * - Offset, other 31 rows read, as above, on the circuit with BOOST
       (commit 1bb2dda), ff_hot, 12 samples
     - sigma of OUT
     - 4.81 mV (413.0 to 429.5 mV), second frame 5.37 mV
     - 3 mV (specification)
     - **missed**, see note 8
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 6 --out build/mismatch/offset_frame``
   * - Held nodes after the settle row against their share level, tt,
       ss_cold and ff_hot, 8 samples a corner (cut from 30), circuit with BOOST
     - share level less landed level, VBP and VCN
     - VBP -5.30 to -4.64, -4.55 to -3.76 and 3.45 to 6.98 mV; VCN -7.36 to
       -1.40, 26.5 to 53.3 and -12.97 to -4.29 mV (tt, ss_cold, ff_hot)
     - 0.3 mV or less in every sample (plan)
     - **missed** at every corner, see note 8
     - extracted core, bias as schematic
     - ``make mismatch MISMATCH_RUNS=held_landing MISMATCH_JOBS=2``
   * - Offset, other 31 rows read, as above, filters sharing once a frame
       with the landing shares (commit 74186e7), ff_hot, samples 1 to 6 of 12
     - sigma of OUT
     - 1.53 mV (432.3 to 435.9 mV); samples 7 to 12 not finished, see note 9
     - 3 mV (specification)
     - met on 6 samples
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 6 --out build/mismatch/offset_frame``
   * - Held nodes after the settle row against their share level, tt,
       ss_cold and ff_hot, 30 samples a corner, filters sharing once a frame
       with the landing shares (commit ca83458)
     - share level less landed level, VBP and VCN
     - VBP -0.09 to -0.03, -0.08 to -0.05 and -0.11 to -0.06 mV; VCN -0.30
       to -0.16, 0.15 to 5.34 and -0.41 to -0.28 mV (tt, ss_cold, ff_hot)
     - 0.3 mV or less in every sample (plan)
     - VBP met at every corner; VCN met at tt only (28 of 30 samples outside
       at ss_cold, 29 at ff_hot), see note 9
     - bias as schematic, extracted column load, pixels as their gate
       capacitance
     - ``signoff sim tests/mismatch/mismatch.toml held_landing --corner tt,ss_cold,ff_hot --samples 30 -j 3 --out build/mismatch/held_landing``
   * - Offset, 1 pA dark current on row 0, ff_hot, 4 samples (cut from 30)
     - sigma of OUT
     - 2.29 mV (563.5 to 568.8 mV)
     - none (shows the Cfb term)
     - the Cfb term does not show, see note 4
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml offset_dark2 --corner ff_hot --samples 4 -j 1``
   * - Offset bench of the column sign-off, ff_hot, 2 samples, reference for the run above
     - sigma of OUT
     - 3.70 mV (430.8 and 436.0 mV)
     - 3 mV (specification)
     - **missed** on 2 samples
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml offset --corner ff_hot --samples 2 -j 1``
   * - Held nodes in power-down, ff_hot, from 1020 to 2020 us after the settle row and one row
     - droop of VBP and VCN, implied leakage
     - VBP -0.2 uV (-2 fA), VCN -1.8 uV (-9 fA) with the guarded held nodes;
       VBP -50.8 uV (-508 fA), VCN +773 uV (+3.9 pA) before them, see note 5
     - 10 fA or less at ff_hot (plan)
     - met on both nodes with the guards
     - extracted core, held nodes as schematic
     - ``signoff sim tests/mismatch/mismatch.toml held_droop --corner ff_hot --samples 0 -j 1``
   * - Release transient, second read of row 0, ss_cold
     - COL past its level while RST is high, and during the release
     - 13.8 mV undershoot (on a -49.8 mV step), none (-0.34 mV) on a +47.7 mV step
     - none (judged by eye)
     - no ringing, see note 6
     - extracted
     - ``signoff sim tests/mismatch/mismatch.toml release --corner ss_cold,ff_hot --samples 0 -j 2``
   * - Release transient, second read of row 0, ff_hot
     - as above
     - 16.3 mV undershoot (on a -60.3 mV step), none (-0.20 mV) on a +43.8 mV step
     - none (judged by eye)
     - no ringing, see note 6
     - extracted
     - same command as above
   * - Island charge of one held-off pixel under 62 swings of the column
       line, ff_hot, no mismatch
     - charge that the swings move onto the floating PD node, at three
       tolerance settings
     - -1.45 e- at ``reltol=1e-6``, ``abstol=1e-15``, ``chgtol=1e-18``;
       -12.3 e- at ``reltol=1e-4`` with the same current and charge
       tolerances; -105.9 e- at ``reltol=1e-4`` with the default ones
     - none (shows the simulator's error, see note 7)
     - the swing itself moves almost nothing; the default tolerances do
     - extracted pixel alone
     - ``signoff sim tests/mismatch/mismatch.toml island_charge --corner ff_hot --samples 0 -j 1``

Two figures miss. The specification's 3 mV offset limit is missed at ff_hot
when the other 31 rows are read during the integration: 4.81 mV on 12 samples
with the settle row's boost ended before its bypass opens, 7.68 mV before
that at ``reltol=1e-4`` (the first run, at the default tolerance, gave
11.17 mV, partly solver error), and the row stays pending. The held nodes
miss the plan's 0.3 mV landing at every corner (note 8). Four of the samples run
again with tight current and charge tolerances keep their spread (note 7), so
the miss is the circuit's. The two samples of the plain offset bench gave 3.70 mV
before that bench ran at ``reltol=1e-4``. The 10 fA budget of the held bias
nodes was missed by a factor of about 50 with single switches and is met with
the guarded held nodes (design notes, "Passive guards could not hold the held
nodes to 10 fA"). The M4 and Cfb budgets are met, each with the caveat of its
note, and the release shows no ringing.

Notes on the results
--------------------

1. M4 is the kit's ``nfet_01v8`` at the pixel schematic's size (W 0.5 um,
   L 1 um) with COL at VDDA (1.89 V), RST at VSS and PD at 0.6 V. The figure is
   the current that M4 puts into PD, so the negative mean means that 81 fA
   leaves PD. This is the source junction at 70 C, and it acts as extra dark
   current. It is under the plan's 0.1 pA for leakage into PD, but only by
   19 fA. At V_gs = -0.6 V the channel carries almost nothing, and the kit's
   model gives the junction no mismatch term (only the threshold and its
   relatives vary), so the sigma of 0.00024 fA says only that the channel is
   off. The spread of the junction leakage from column to column is not
   modelled and is not covered by this run. The figure includes the 0.6 fA of
   the ``rshunt`` option on PD and the ``gmin`` of the junction.

2. Cfb is the pixel schematic's series pair (a 1.8 um square of
   ``cap_mim_m3_1`` and one of ``cap_mim_m3_2``), measured by AC at 1 MHz.
   The kit's model on this machine varies a MIM's area capacitance by
   0.47 % times 1 um over the square root of its area (``sw_mm_cmim`` of
   4.7e-3 in ``models_global.spice``), which gives about 0.24 % for each
   square and 0.18 % for the pair. The plan was sized with 2.8 % times 1 um,
   which would give about 1.1 % for the pair. The budget is met with the kit's
   own figure, and with a wide margin only because of it.

3. The bench reads every row in turn for two frames, row k in slot k of each
   1 ms frame with its own 0.5 pA of dark current, and takes OUT of row 0 in the
   third frame, 2 ms after its first reset. Every read during that last
   integration is of a row that was reset one frame earlier, so none of them
   starts from an unreset island or saturates COL. The column is the
   extraction of the pixel, column load and DDS, with the row driver and column
   bias as schematics. The limit of the specification is still missed by a
   factor of almost four, 11.17 mV on 12 samples with a mean of 409.1 mV, and
   6.18 mV without sample 8. The bench also prints OUT of row 0 in the second
   frame (``out_frame2_mv``), which is the read of the earlier one-frame bench.
   Its samples 1 to 6 repeat that bench's 386.7 to 416.1 mV exactly, and all
   12 give a sigma of 9.46 mV. From the second frame to the third, OUT moves
   by -10.4 to +30.4 mV, so two frames may not reach a steady state.

   .. list-table::
      :header-rows: 1

      * - Sample
        - OUT, third frame (mV)
        - OUT, second frame (mV)
        - COL swing, third frame (mV)
      * - 1
        - 402.9
        - 395.7
        - 135.6
      * - 2
        - 413.0
        - 408.4
        - 141.2
      * - 3
        - 403.5
        - 389.7
        - 133.0
      * - 4
        - 412.3
        - 405.1
        - 144.1
      * - 5
        - 403.2
        - 386.7
        - 135.9
      * - 6
        - 407.3
        - 416.1
        - 137.8
      * - 7
        - 408.1
        - 398.2
        - 138.3
      * - 8
        - 439.3
        - 408.8
        - 169.8
      * - 9
        - 409.1
        - 399.9
        - 139.6
      * - 10
        - 391.2
        - 401.5
        - 123.2
      * - 11
        - 411.4
        - 409.6
        - 144.5
      * - 12
        - 408.5
        - 387.4
        - 138.0

   OUT equals COL's swing from the signal sample to the reset sample of row 0
   plus 269.1 mV, with a sigma of 1.5 mV on that difference, so the DDS stage
   adds little. The reset level of COL is tight (629.9 to 643.8 mV, sigma
   3.7 mV) and does not follow OUT. The signal sample spreads (756.7 to
   802.6 mV, sigma 11.4 mV) and follows OUT with a correlation of 0.95, and
   COL has settled to about 1 mV when it is taken. The held VBP and VCN move
   by less than 1 mV and 5 mV from the second frame to the third. Sample 8,
   the high one, has the lowest VBP (822.6 mV) and the highest VCN (954.7 mV).

   Samples 1 and 8 were probed further by running this bench and the
   ``offset`` bench by hand with their seeds. With only row 0 read, the swing
   is 168.6 mV in sample 1 and 163.3 mV in sample 8, against 127.8 and
   138.5 mV in the second frame here. PD of row 0 just before its read is the
   same in both benches to within 0.1 mV, and between reads it falls at the
   rate of the dark current with no step larger than 0.1 mV. What differs is
   inside the pixel of row 0. Each read of another row pulls COL down to 0.53
   to 0.64 V, which drags the node between M1 and the cascode M2 down through
   M2, and the node recovers only slowly until the next read. At the end of
   the integration it is 33 mV lower, and the source of M1 8 mV lower, than
   with row 0 alone. At the same PD voltage this means that the PD node holds
   about 0.13 fC more charge (34 mV of swing on Cfb), although the only
   conducting paths into PD are the dark current and M4, which is held off.
   The difference is largely the simulator's charge error on the floating PD
   node, which follows every 1.3 V step of COL through Cfb. With
   ``reltol=1e-4`` and ``chgtol=1e-16`` added before the transient (the
   default ``chgtol`` of 10 fC is far above the 0.5 fC of dark charge),
   sample 1 reads 422.2 mV in the second frame and 425.5 mV in the third, and
   sample 8 reads 443.2 and 440.7 mV. The frame-to-frame change drops to
   3.3 mV or less and sample 1 moves up by 23 mV, so the figure of the table
   is set mostly by numerical error. The two samples still differ by 15 mV,
   which leaves the 3 mV limit in doubt. The tighter run takes about 48
   minutes for each sample, and the ``offset`` bench has not been rerun with
   the same tolerances.


   The 12 samples were run again with the deck at ``reltol=1e-4``, the held
   VBP and VCN started discharged and ``optran 1 0 0`` (commit 84c612a, 65
   minutes on 7 cores). OUT of row 0 in the third frame gives 7.68 mV (mean
   419.7 mV) and in the second frame 8.70 mV, and it still moves by +4.0 to
   +9.3 mV from the second frame to the third, so two frames do not reach a
   steady state. The spread is on the column line's signal sample (8.95 mV),
   while its reset level spreads by 2.09 mV, so it comes from the pixel's
   integration while the other rows are read, not from the DDS. Samples
   (mV, third frame, 1 to 12): 418.7, 419.2, 409.1, 415.2, 414.2, 427.1,
   411.8, 436.5, 423.8, 420.6, 426.2, 414.7.
4. The doubled dark run and the ``offset`` run share seeds 1 and 2, so
   their first two samples have the same mismatch. The extra 0.5 fC moves
   OUT by 132.66 mV in sample 1 and by 132.80 mV in sample 2 (differences of
   the values in each sample's ``run.log``, taken by hand). The Cfb-mismatch
   term on 0.5 fC therefore differs by only 0.14 mV between the two samples,
   as the 0.18 % of note 2 predicts (about 0.24 mV sigma on 133 mV). The spread
   of OUT barely changes with the dark charge: samples 1 and 2 differ by
   5.23 mV at 0.5 pA and by 5.37 mV at 1 pA. So the Cfb-mismatch term is far
   smaller than the plan's 1.8 mV, its doubling cannot be seen against the
   rest of the spread, and the 3.7 mV of the two ``offset`` samples appears to
   come from terms that do not scale with the dark charge. The gain from 0.5 fC to
   133 mV implies about 3.8 fF for Cfb with its parasitics at ff_hot.

5. The droop bench runs the settle row and one row of row 0, then measures
   VBP and VCN from 20 us to 1020 us with ``reltol=1e-5`` and ``vntol=1e-9``,
   and converts the change to a current with 10 pF on VBP and 5 pF on VCN
   (a negative current leaves the node). VBP falls by 25.4 uV in each half of
   the ms, a steady leak of about 0.5 pA out of the node, fifty times the
   plan's 10 fA. VCN rises by 815 uV in the first half and falls by 41.8 uV in
   the second, so it is still settling after the row, and even its second half
   alone is a leak of about 0.4 pA. The column bias schematic holds each node
   through single short ``nfet_01v8_lvt`` switches (L 0.15 um): the sample
   switches from vbp_m and vcn_m onto vbp_s and vcn_s, the hold switches onto
   VBP and VCN, and the settle bypasses from the masters, which are parked at
   VDDA. The stacked long switches with a guarded middle node that the plan
   calls for are not in the schematic. Because VBP falls, its net leak goes
   towards VSS, which points at the junctions of the switch diffusions on the
   node more than at the parked master. The first attempt of this bench, in the full run of the target,
   set ``abstol=1e-16`` and ``chgtol=1e-18`` and stopped at 7.0 us on a
   timestep too small at the VDDD supply branch, with no figure. The deck was
   mended (current and charge tolerances at their defaults, the halves added)
   and the bench was run once more on its own with
   ``make mismatch MISMATCH_RUNS=held_droop MISMATCH_JOBS=1``.

   Those figures are of the single-switch held nodes. The guarded held nodes
   that replaced them (each reached by one switch in its own p-well, with a
   guard amplifier on the sample node in power-down) were measured by the same
   bench with its window moved to 1020 to 2020 us, after the pixels' cascode
   sources have relaxed: VBP -0.2 uV (-2 fA) and VCN -1.8 uV (-9 fA) at ff_hot
   (``signoff sim tests/mismatch/mismatch.toml held_droop --corner ff_hot
   --samples 0 -j 1``). The attempts on the way are in the design notes,
   "Passive guards could not hold the held nodes to 10 fA".

6. The release bench reads row 0 twice, 10 us apart, and measures the second
   read, because the first read after power-up starts from an island that was
   never reset. While RST is high (17.1 to 17.3 us) COL falls by 50 to 60 mV
   to the reset level. The undershoot of 14 to 16 mV comes within 10 to 20 ns
   of the RST edge, recovers within about 50 ns, and the one overshoot after it
   is about 3 mV at ss_cold (taken from the run's own ``release_col.txt``),
   with COL flat to 0.1 mV from 100 ns on. During the release (17.3 to
   18.99 us, S1 open) COL rises by 44 to 48 mV and never passes its final
   level, so the release shows no ringing at either corner. The "settled
   level" of each window is COL at the window's end.

7. The island-charge run asks whether the reads of the other rows move charge
   onto a held-off pixel's floating PD. One extracted pixel, with SEL and RST
   at VSS and 0.5 pA of dark current, sees the column line swing from VDDA to
   0.6 V and back 62 times in 2 ms, and is then put in a read state (SEL high,
   COL at 0.6 V) so that PD depends only on the island's charge; a run without
   the swings is the reference, and 0.1 pA more dark current gives the scale
   (0.97 uV on PD per electron). At ``reltol=1e-6`` with ``abstol=1e-15`` and
   ``chgtol=1e-18`` the swings move 1.45 e-, so the circuit conserves the
   island's charge. At ``reltol=1e-4`` with the default ``abstol`` (1 pA, twice
   the dark current) and ``chgtol`` (10 fC) they appear to move 106 e-, and
   the error on the still island alone is 41 e-; with the tight current and
   charge tolerances, 12 e- and 17 e-. At ff_hot 70 e- is about the 3 mV
   limit, so the two-frame bench was run again with ``abstol=1e-15`` and
   ``chgtol=1e-18`` (about an hour a sample, by hand with ngspice on the run
   decks of ``signoff sim``, seeds 1, 3, 6 and 8, on the circuit of commit
   4ab13e5, before the release clamp of the next commit):

   .. list-table::
      :header-rows: 1

      * - Sample
        - OUT, third frame (mV)
        - OUT, second frame (mV)
        - same sample at default tolerances (mV)
        - COL signal minus reset (mV)
        - held VBP, VCN (mV)
      * - 1
        - 424.5
        - 424.3
        - 418.7
        - 155.2
        - 827.6, 934.3
      * - 3
        - 415.7
        - 414.2
        - 409.1
        - 143.1
        - 830.3, 939.2
      * - 6
        - 434.0
        - 434.2
        - 427.1
        - 162.6
        - 828.1, 937.0
      * - 8
        - 441.4
        - 442.0
        - 436.5
        - 169.7
        - 823.4, 955.4

   The tight tolerances raise every sample by 4.9 to 6.9 mV and remove the
   drift from the second frame to the third (now -0.6 to +1.4 mV), but the
   spread stays: 11.2 mV on these four samples against 11.7 mV at the default
   tolerances (sample sigma). So the spread is the circuit's and not the
   simulator's, which overturns the reading of note 3 that numerical error
   set most of it. It lies in the column line's swing from the signal sample to
   the reset sample (143.1 to 169.7 mV), which in the ``offset`` bench, with
   only row 0 read, spreads far less (1.92 mV on OUT at ff_hot). Over these
   four samples the swing rises as the held VBP falls in three of them. Probe
   copies of the two benches on the circuit of commit 4b5c018 (8 samples at
   ff_hot, default tolerances; scratch decks, not committed) then showed the
   mechanism: the swing follows the change of the held VBP between row 0's
   release in frame 2 and its read in frame 3 (correlation -0.97, -23.8 mV of
   swing a mV of VBP, 2.5 mV left after the fit). The CTIA's noise gain of
   about 45 multiplies the shift of PD's balance level that a change of load current
   brings (design notes, "Offset with the other rows read: the spread is the
   circuit's"). VBP still moves two frames after reset because the settle row
   leaves the held node at the master's level at four times its current,
   -8.27 to +2.67 mV away from the level that the row shares sample, and the
   shares close about 9 % of that gap a frame (correlation 0.92 over the same
   8 samples, a third probe). No design change has been tried on this row
   yet.

8. The landing run starts from power-on with the held nodes discharged, runs
   the settle row and then eight rows back to back, and reads each held node
   after the settle row and after the eighth share, both in power-down. A
   share moves a held node by a = Cs/(Cs + Ch) of its gap to the level that
   the shares converge to, so that gap is the drift over the eight shares
   divided by 1 - (1 - a)^8, with a taken from the MIM sizes at typical
   (0.00297 for VBP, 0.00504 for VCN; the capacitor corners move it by 6 % or
   less). On the previous circuit the same formula, applied to a probe deck
   of the same timing at ff_hot (commit 1bf5248, eight samples, not
   committed), gave -4.34 to +9.37 mV on VBP and -16.6 to +5.5 mV on VCN.
   With BOOST the VBP gap's sigma is 0.25, 0.30 and 1.37 mV at tt, ss_cold
   and ff_hot, but its mean stays 4 to 5 mV off zero, because the shares
   add the sample and share switches' charge to the master's level and the
   bypass does not. At ss_cold the held VCN also lands 26 to 53 mV low,
   because its master settles 5 pF slowly at its own current.

   The two-frame run on the same circuit gives 4.81 mV (samples 1 to 12, mV,
   third frame: 416.7, 420.5, 428.2, 417.5, 422.8, 426.1, 421.6, 421.3,
   429.5, 413.0, 423.8, 419.4). The column line's swing from the signal
   sample to the reset sample of row 0 (143.0 to 158.0 mV) follows the rise
   of the held VBP between row 0's release in frame 2 and its read in frame 3
   (0.17 to 0.60 mV) at -32 mV a mV, with a correlation of -0.96 and 1.3 mV
   left after the fit. The design notes ("Offset with the other rows read:
   the boost ends before the bypass opens") give the analysis.

9. The landing run now plays the sequencer RTL (a one-row frame, so that
   every row shares as the last row of a frame does) into the column bias
   alone: the column load is extracted, and the 32 pixels, held off with the
   column line parked at VDDA whenever the filters share, stand on VCN as the
   0.26 pF of gate capacitance that an AC run of the 32 extracted pixels gives
   there. With the pixels themselves in the fixture, ngspice found no
   operating point at ss_cold, fell back to its transient one, and the
   digital source never played. The bench reads each held node at the end of
   the bypass, after the 128 landing shares and after rows 4 and 8, and
   takes the gap from the drift over the eight row shares and the share
   fraction of the MIMs. The fraction that four row shares close, from the
   drift between rows 4 and 8, came out 0.08 to 0.33 for VBP (its drift is
   only microvolts) and 0.13 to 0.21 for VCN, against 0.109 and 0.167 from
   the MIMs, so the shares complete. VBP lands within 0.11 mV everywhere.
   VCN lands within 0.3 mV only at tt. At ss_cold the bypass leaves it 12 to
   36 mV low and the landing shares leave 0.15 to 5.3 mV of that, at ff_hot
   it lands 0.28 to 0.41 mV high. In a probe with the 32 extracted pixels in
   the fixture (two samples, tt and ff_hot) the VCN gaps came out about
   0.6 mV higher than with their gate capacitance, so the VCN figure is only
   good to that amount.

   The two-frame offset run on the same sequence gives 1.53 mV sigma on its
   first six seeds (mV, third frame: 432.3, 435.9, 435.9, 433.2, 433.5,
   433.3), with OUT moving by -0.1 to +1.1 mV from the second frame to the
   third and the held VBP by 3 uV between row 0's release in frame 2 and its
   read in frame 3. Seeds 7 to 12 ran for over an hour and were stopped
   before they finished, to leave the machine to the CI run, so the 12-seed
   figure that the plan asks for was not made.
