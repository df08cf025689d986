Design review
=============

The column plan was reviewed before any design work by reviews that were given
only the requirements and the plan. Each finding below is a failing case that
the review worked by hand, with the fix taken into the design and the bench or
run that covers it. A second set of cases (S1 to S3) came later from reading the
plan and the specification, without simulation. R15 to R23 came from the
first transistor cut's figures, R24 to R26 from a review of the drawn
column's mode changes whose cases were simulated on its extraction, and R27
from a check of the datasheet's figures against the extracted column.

The last column says whether the covering bench exists and runs in the sign-off
now, or what it still waits for. Figures live in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Read noise at ss, caps high, 70 C: the feedback capacitor grows to about
       8.3 fF, so two kT·Cfb releases alone give 55 e-, and the chain floor with
       0.5 pF on the column line adds 23 to 28 e-.
     - Blocks read_noise
     - Cfb sized for caps high, CH1 = CH2 = 1 pF loading the column line while
       S1 is closed, chain and hold terms from their formulas.
     - ``noise`` bench at every corner at 70 C prints the reset, white, flicker
       and hold terms. Runs now.
   * - R2
     - The MIM capacitor spreads about 1.5 to 1 over the capacitor corners, so
       one Cfb could not meet both swing and noise.
     - Blocks full_scale_signal, read_noise
     - Cfb budgeted at each capacitor corner, leakage into the photodiode held
       to 0.1 pA, V* at most 0.45 V at ss_cold, 0.2 V load headroom.
     - ``readout`` bench prints the tops of COL and OUT at every corner on the
       extracted pixel. The crossings were run once outside CI and meet every
       limit.
   * - R3
     - Row select between the cascode and the column line cuts off at 0.85 to
       0.9 V at ss_cold through body effect.
     - Blocks integral_nonlinearity, full_scale_signal
     - Row select M3 moved into the source of the input device M1.
     - ``transfer`` and ``readout`` benches at ss_cold. Run now.
   * - R4
     - Settling read on OUT cannot finish in 1 us, because OUT moves only after
       the reset level is sampled.
     - Blocks wake_settling if read on OUT
     - Settling is read on the column line, OUT is held to 2 mV within the 5 us
       row.
     - ``wake`` bench at every corner at 0 C and 70 C. Runs now.
   * - R5
     - With CH2 always across the inverter, OUT starts at its auto-zero level
       near 0.9 V and full scale passes 1.8 V.
     - Blocks full_scale_signal
     - CH2 sits on VREF during auto-zero and joins OUT in hold, so
       OUT = VREF + (Vsig - Vrst).
     - ``readout`` bench prints VREF and the top of OUT. Runs now. The
       saturation margin of each DDS device is not printed yet.
   * - R6
     - In power-down the reset line floats and leaks up to VDDD in about 26 us,
       erasing every pixel at the next wake.
     - Blocks every frame at ff_hot
     - The row driver clamps RST and SEL to VSS while WAKE is low.
     - Row driver alone in power-down for 1 ms at ff_hot, inputs high and then
       low, kept RST and SEL under 2 nV and drew 16 pA from VDDD (block run,
       outside CI). ``frame`` reads a dark frame at tt.
   * - R7
     - Bias pin cut off while the bench source still drives it.
     - Blocks powerdown_current, wake_settling
     - The bench source is enabled with WAKE, 10 MOhm shunt, 20 ns edge; the
       column parks the pin at VSS and the power-down figure counts the pin.
     - ``power`` bench prints the pin voltage in power-down. Runs now.
   * - R8
     - Cfb mismatch acting on the dark charge adds 2.5 to 2.9 mV of offset.
     - Blocks dds_offset_sigma
     - Term budgeted, leakage held to 0.1 pA, the offset bench integrates a
       real 1 ms.
     - ``offset`` bench, 30 samples at each corner. The doubled-dark run (4
       samples at ff_hot, outside CI) puts the Cfb term near 0.2 mV, too small
       to see against the rest of the spread.
   * - R9
     - Two 1 ms frames with an analog clock take 5 to 10 minutes.
     - Loses CI time
     - The clock enters d_cosim as a digital source.
     - ``frame`` bench wall time recorded in the README.
   * - R10
     - A 150 ns linear release freezes the reset noise at 3 to 6 kT·Cfb.
     - Blocks read_noise
     - Two-slope release, referenced to a replica of M4 at V*.
     - ``noise`` bench computes the reset factor from the bench's own release
       and M4's conductance along it. Runs now.
   * - R11
     - Load, bias and flicker noise were left out of the chain budget.
     - Blocks read_noise
     - Column line at 1.3 pF or more, load noise at most M1's, bias filtered,
       flicker a term of its own.
     - ``noise`` bench prints the pixel, load, bias and DDS contributions and
       the flicker term. Runs now.
   * - R12
     - With the column line clamped to VSS, M4 sits at Vgs = 0 with V* across
       it, and a thick-oxide M4 spreads its leakage by decades.
     - Blocks dds_offset_sigma
     - Column line parked at VDDA in power-down, thin-oxide M4.
     - ``offset`` bench. The 200-sample run of M4 alone at ff_hot (outside CI)
       gives 81 fA of junction leakage; the kit models no spread of junction
       leakage, so it shows none.
   * - R13
     - With caps low at 1.71 V, 6.6 fC needs more swing than the column line has.
     - Loses full scale at the crossings and at ff_hot
     - Cfb chosen for noise; the top of the range compresses there and the
       datasheet says so.
     - ``readout`` bench prints the tops of COL and OUT and the unclipped range.
       The crossings were run once outside CI.
   * - R14
     - A partly-on M4 in parallel with Cfb is a lag network that drops the CTIA
       margin to about 20 degrees during the release.
     - Loses margin during release
     - Fast first slope through that range.
     - ``loop`` bench prints the smallest CTIA margin over a ladder of RST
       levels. Runs now.
   * - S1
     - With TX and SEL falling together the column line can float below V*
       between reads and raise every M4's leakage.
     - Blocks dds_offset_sigma
     - The column load parks the column line at VDDA whenever TX is low, not
       only in power-down.
     - ``offset`` bench runs the parked column. The two-frame dark run with
       the other rows read (12 samples at ff_hot, outside CI, ``reltol=1e-4``)
       gives 7.68 mV of sigma against 3 mV; four of its samples run again at
       tight current and charge tolerances keep their spread (11.2 mV), so
       the miss is the circuit's: probe runs tie it to the held VBP's move
       from one frame to the next (design notes). It is listed as pending,
       missed, with no design attempt yet.
   * - S2
     - The power-down figure left out VDDD of the 32 row drivers.
     - Blocks powerdown_current
     - VDDD counts in both power figures.
     - ``power`` bench. Runs now.
   * - S3
     - A large reset step drives an nMOS-input DDS amplifier's input below VSS
       and loses the held charge.
     - Loses full scale
     - The DDS amplifier has a pMOS input, so its input sits high and the step
       turns it on.
     - ``readout`` bench at every corner. Runs now.
   * - R15
     - VBP came from a 1:20 mirror with 0.84 pF of share capacitance, so the
       mirror's white and flicker noise was not common to a pixel's release
       and its transfer 1 ms later: 85 e- at tt against M1's 20 e-.
     - Blocks read_noise
     - VBP and VCN are held on switched-capacitor filters in ``column_bias``:
       a sample capacitor takes the master in each row while TX is high and
       shares it with the held capacitor in cycles 86 to 96, while HOLD is
       high and TX low (10 ms on VBP, 6 ms on VCN). In the settle row after
       reset (SETTLE) the held nodes are charged from the masters directly,
       at four times their current for the first 40 cycles (BOOST) and at
       their own current for the last 40. The load is switched off by VCP.
     - ``noise`` bench at every corner at 70 C prints the bias path that is
       left (``chain_bias_e``) and the filters' own term (``filter_e``).
   * - R16
     - CH1 sat on COL through S1 for the whole release, so the loop took 154 ns
       against a freeze at 230 ns: 1.67 kT·Cfb per release.
     - Blocks read_noise
     - SHR falls at cycle 21 and rises again at cycle 60, so S1 is open while
       RST falls. The release clamp is 80 times M4 and RST carries about
       620 fF, so RST comes near the freeze early and then slides slowly
       (0.058 to 0.065 mV/ns where M4 freezes).
     - ``noise`` bench takes the loop time constant with S1 open and prints
       the reset factor at every corner at 70 C: 1.103 at tt, 1.111 at
       ss_cold and 1.112 at ff_hot in the CI run of commit 4b5c018
       (extraction), within the plan's 1.125 with about 0.013 to spare.
       Fixed; the search is in the design notes ("Reset factor: the release
       clamp and the RST capacitor").
   * - R17
     - A faster loop during the release moves the lag network of a partly-on
       M4 toward the crossover.
     - Loses margin during the release
     - The fast first slope passes the low-margin range; the slow slope starts
       at the knee, where the margin is back above 80 degrees.
     - ``loop`` bench's ladder with S1 open prints the smallest margin
       (``ctia_release_pm_min_deg``) at every corner; the release transient
       at ss_cold and ff_hot, recorded outside CI, shows a 14 to 16 mV kick at
       the RST edge and one 3 mV overshoot, and no ringing.
   * - R18
     - Cfb was 6.75 fF at ss_cold with caps high, over budget.
     - Blocks read_noise
     - Cfb is two stacked 1.8 um MIM squares in series, 4.7 fF at caps high
       before wiring.
     - ``noise`` bench prints the effective Cfb at every corner; ``readout``
       prints the unclipped range (``unclipped_fc``) at every corner.
   * - R19
     - Only the frame bench, at tt, ran the sequencer.
     - The check: logic at every corner
     - The readout bench plays back the sequencer RTL with a one-row frame, so
       the whole circuit and its logic run at every corner.
     - ``readout`` bench at every corner.
   * - R20
     - The release did not fit between RST_IN falling and S1 closing, and RST's
       last volt put charge on the island after the reset sample.
     - Loses read-noise margin, adds release terms to INL and offset
     - The row driver gains RST_END (cycles 58 to 86), which takes RST to VSS
       before S1 closes at cycle 60.
     - ``noise`` bench's reset factor; ``readout`` prints RST when S1 closes
       (``rst_at_s1_mv``); ``wake`` bench's row time.
   * - R21
     - The offset budget was worked at the typical capacitor corner.
     - Blocks dds_offset_sigma at ff_hot
     - Each offset line is worked at ff_hot with caps low; Cfb is a series
       pair for twice the area.
     - ``offset`` bench, 30 samples at each corner: 2.16, 2.18 and 2.20 mV
       at tt, ss_cold and ff_hot in the CI run of commit aa5ae4f
       (extraction); the runs of Cfb alone and with doubled dark current are
       recorded outside CI.
   * - R22
     - The held VBP leaks through its filter switch in power-down and drifts
       from frame to frame.
     - Offset in the first frames, and drift when the frame time changes
     - Each held node is reached by one switch in its own p-well, whose body
       is the sample node. The share closes only in cycles 86 to 96 and in
       the settle row, and in power-down a guard amplifier holds the sample
       node at the held level. SETTLE falls at cycle 80, WAKE at 96, and
       frame 1 after the settle row is not valid.
     - The held-node droop at ff_hot in power-down, recorded outside CI
       (``held_droop``), is -2 fA on VBP and -9 fA on VCN, within the 10 fA
       budget. The ``frame`` bench runs from power-on.
   * - R23
     - The .noise estimate sees a continuous RC and misses the filter's own
       kT/C.
     - Loses up to 1.5 e- of read-noise margin
     - The filters are switched-capacitor, so their term is computed from
       kT·Cs/Ch² for the one share between a release and the next transfer,
       through the held node's gain to the column line measured by the bench.
     - ``noise`` bench prints ``filter_vbp_e``, ``filter_vcn_e`` and
       ``filter_e``.
   * - R24
     - One SETTLE edge ended the settle row's fourfold boost and opened the
       filters' bypass together, so the held VBP and VCN kept the boosted
       masters' level, several millivolts off the level that the row shares
       hold, and the column drifted for about 40 frames after reset.
     - Blocks dds_offset_sigma in the first frames
     - BOOST ends the boost at cycle 40 while SETTLE keeps the bypass closed
       to cycle 80. The filters share once a frame, in the last row, through
       sample capacitors ten times larger (0.30 and 0.25 pF), so the switches'
       charge moves the share level by a tenth as much, and the settle row
       ends with 128 landing shares through the same switches, each opened
       and closed by a new SHARE control as in a row. The guard switch no
       longer closes between the sample and the share (design notes, "The
       settle row lands the held bias through the row's own switches").
     - ``held_landing`` (30 samples a corner) and ``offset_frame`` (ff_hot)
       in ``make mismatch``, recorded outside CI ("Mismatch and start-up
       runs", note 9).
   * - R25
     - SEL's high level is VDDD and M3 sits in M1's source, so a change of
       VDDD between a pixel's release and its read reaches the column line
       through the noise gain of about 45 (up to 3.7 e- per mV at ss_cold).
     - Loses read noise and offset in a real chip
     - Not fixed. A SEL rail from a current-fed diode stack and a cascode on
       the VCP mirror were tried outside the committed design and not taken
       (design notes, "Supply rejection between a release and its read").
     - ``noise`` bench prints ``vddd_e_per_mv`` and ``vdda_e_per_mv`` at every
       corner in CI. Open, in ``signoff/pending``.
   * - R26
     - The V* replica MNBR places the release clamp's knee and the slow sink,
       and its mismatch moves the freeze by about 120 ns sigma at ss_cold.
     - Loses read-noise margin across columns
     - Not fixed. Six MNBR units with their current sources at the same
       density were tried outside the committed design: the freeze spread
       fell from 339 to 186 ns sigma, against 50 ns (design notes, "The
       release replica's mismatch").
     - ``noise`` bench prints ``freeze_ns`` and ``freeze_before_end``. Open,
       in ``signoff/pending``.
   * - R27
     - Active power came from a read of a never-released pixel, whose load is
       off until RST.
     - Understates active_power by over a tenth
     - The bench releases row 0 one row before the measured row.
     - ``power`` bench, in CI.
