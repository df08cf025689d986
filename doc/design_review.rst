Design review
=============

The column plan was reviewed before any design work by reviews that were given
only the requirements and the plan. Each finding below is a failing case that
the review worked by hand, with the fix taken into the design and the bench or
run that covers it. A second set of cases (S1 to S3) came later from reading the
plan and the specification, without simulation.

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
     - ``readout`` bench prints the tops of COL and OUT at every corner. Runs
       now. Extracted Cfb waits for the pixel layout; the crossings wait for the
       corners work.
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
     - ``offset`` bench, 30 samples at each corner. Runs now. The doubled-dark
       run waits for the corners work.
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
     - ``offset`` bench. Runs now. The 200-sample run of M4 alone waits for the
       corners work.
   * - R13
     - With caps low at 1.71 V, 6.6 fC needs more swing than the column line has.
     - Loses full scale at the crossings and at ff_hot
     - Cfb chosen for noise; the top of the range compresses there and the
       datasheet says so.
     - ``readout`` bench prints the tops of COL and OUT. Runs now. Crossings
       wait for the corners work.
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
     - ``offset`` bench runs the parked column. A dark run with the other rows'
       reads is not built yet and is listed as pending.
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
