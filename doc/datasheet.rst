Tomlux column readout datasheet
===============================

Tomlux reads one column of 32 photodiode pixels on SKY130. Each pixel holds
the nMOS half of a capacitive transimpedance amplifier (CTIA): the input device
M1, an in-pixel cascode M2, the row select M3 in M1's source, the reset device
M4 and a feedback capacitor Cfb of two stacked MIM squares in series (3.8 fF
typical before wiring). The pMOS cascode load that
completes the amplifier sits once at the foot of the column. While a row is
selected the loop holds the photodiode at V*, so the photo-charge collected
since the last read moves onto Cfb and the column line rises by Q/Cfb.

A delta difference sampling (DDS) stage samples the signal level onto CH1 while
its inverter amplifier auto-zeroes with CH2 on VREF. The row's reset then
shorts Cfb, the column line falls to its reset level, and the charge that CH1
passes onto CH2 leaves OUT = VREF + (Vsig - Vrst). The column bias is powered
down between rows and wakes in each row, and every row driver holds its reset
and select lines at VSS while the column sleeps. The two bias voltages that set
the CTIA's operating point, VBP on the load and VCN on the pixels' cascodes,
are held on switched-capacitor filters that share once a frame, with time
constants (34 ms and 22 ms) long against the 1 ms between a pixel's release
and its next read, so their noise is common to both.

The pixel, the column load and the DDS stage are drawn, and every figure in
this datasheet comes from their extraction, with the row drivers and the
column bias as schematics, unless it says otherwise.

Block diagram
-------------

::

     CLK, RST_N --> sequencer --> WAKE SETTLE BOOST SHARE TX SHS SHR HOLD RST_END
                           |
                           +--> SEL_IN[31:0], RST_IN[31:0]
                                     |
                                     v
      SEL_IN[r], RST_IN[r], RST_END --> row_driver[r] --> SEL[r], RST[r]
                                                            |
      PD[r] (photodiode, 150 fF) -------------------> pixel[r] (x32)
                                                            |
                                                           COL ---+--- column_load (TX, WAKE)
                                                                  |
                                                                  +--- dds (SHS SHR HOLD) ---> OUT (500 fF)

      IBIAS, WAKE, TX, SETTLE, BOOST, HOLD, SHARE --> column_bias --> VBP VCP VCN VBD VCD VBR VREF

The sequencer is delivered as RTL (``rtl/sequencer.sv``) and is placed in the
digital part of the chip. Everything below it is one column of the analog
core, ``tomlux_column`` in ``spice/tomlux_column.spice``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Meaning
   * - VDDA
     - supply
     - analog
     - analog supply, 1.71 to 1.89 V
   * - VDDD
     - supply
     - digital
     - row-driver supply, at the same voltage as VDDA
   * - VSS
     - supply
     - both
     - ground
   * - IBIAS
     - input
     - analog
     - 5 uA bias current, present while WAKE is high; parked at VSS otherwise
   * - WAKE
     - input
     - VDDD logic
     - wakes the column bias, the load and the DDS amplifier
   * - SETTLE
     - input
     - VDDD logic
     - high in the settle row after reset: the bias filters are bypassed and charged
   * - BOOST
     - input
     - VDDD logic
     - high in the first part of the settle row only: the bias masters run at four
       times their current to charge the held nodes; must fall while SETTLE is
       still high
   * - SHARE
     - input
     - VDDD logic
     - lets the bias filters share their samples into the held VBP and VCN while
       HOLD is high and TX low: in the landing shares of the settle row and once
       a frame, in the last row
   * - TX
     - input
     - VDDD logic
     - turns the shared load on; while low the column line is parked at VDDA
   * - SHS
     - input
     - VDDD logic
     - DDS auto-zero and CH2 on VREF; falling edge samples the signal level
   * - SHR
     - input
     - VDDD logic
     - closes S1 from the column line to CH1; falling edge samples the reset level
   * - HOLD
     - input
     - VDDD logic
     - joins CH2 to OUT
   * - RST_END
     - input
     - VDDD logic
     - column-wide, takes the selected reset line to VSS at the end of its release
   * - SEL_IN[31:0]
     - input
     - VDDD logic
     - row select, one row at a time
   * - RST_IN[31:0]
     - input
     - VDDD logic
     - pixel reset; its falling edge starts the tapered release of the reset line
   * - PD[31:0]
     - analog
     - analog
     - photodiode cathodes, about 150 fF each
   * - OUT
     - output
     - analog
     - DDS output, VREF plus the photo-response, valid from cycle 88 to cycle 96, drives up to 500 fF

The sequencer's own ports are CLK (20 MHz), RST_N (asynchronous, active low)
and the controls above, registered on the rising clock edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - clock
     -
     - 20
     -
     - MHz
   * - IBIAS while WAKE is high
     -
     - 5
     -
     - uA
   * - photodiode capacitance
     -
     - 150
     -
     - fF
   * - photocurrent (signal, 1 ms frame)
     - 0
     -
     - 6
     - pA
   * - dark current
     -
     - 0.5
     -
     - pA
   * - load on OUT
     -
     -
     - 500
     - fF

Operation
---------

One row takes 100 cycles of the 20 MHz clock. After reset the sequencer
(``rtl/sequencer.sv``) runs one settle row of 612 cycles (30.6 us) with no row
selected. SETTLE bypasses the bias filters for the first 80 cycles, so VBP
and VCN charge from their masters, which run at four times their current
while BOOST is high (the first 40 cycles). The settle row then ends with 128
landing shares of four cycles each (TX, one idle cycle, two cycles of SHARE),
which leave the held nodes at the level that the rows' shares hold them at,
switch charge included, and WAKE falls at cycle 608. The sequencer then reads
the 32 rows back to back and leaves the column powered down for the rest of
each 1 ms frame. The bias filters share once a frame, in the last row. The
first frame after the settle row releases every pixel for the first time and
is not valid.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - WAKE, SEL[r], SHS and SHR rise
   * - 2
     - TX rises, the loop closes and the photo-charge moves onto Cfb; the bias
       filters sample their masters
   * - 20
     - SHS falls, the signal level is held on CH1
   * - 21
     - HOLD rises and SHR falls, S1 opens and OUT starts at VREF
   * - 22 to 26
     - RST[r] is high, the column line falls to the reset level
   * - 26
     - RST_IN[r] falls and the row driver releases the reset line: its clamp
       brings it quickly near the level where M4 freezes, and the slow sink
       then lets it slide, at 0.058 to 0.065 mV/ns where M4 freezes (1.0 to
       1.5 us after RST_IN falls, at 70 C)
   * - 58
     - RST_END rises and takes the reset line to VSS
   * - 60
     - SHR rises, S1 closes and OUT rises by the photo-response
   * - 84
     - SHR falls, OUT is held
   * - 86
     - TX, SEL[r] and RST_END fall, the bias filters hold their samples
   * - 87 to 91
     - SHARE is high in the last row of the frame, the bias filters share
       their samples into the held VBP and VCN
   * - 96
     - HOLD and WAKE fall, the column parks

Power-down and wake
-------------------

While WAKE is low the column draws almost nothing. IBIAS is parked at VSS,
the column line is parked at VDDA, VCP and the other pMOS bias nodes sit at
VDDA, and VBD, VCD, VBR, VREF and OUT sit at VSS. Every row driver holds its
RST and SEL lines at VSS. VBP and VCN keep their level on their filter
capacitors with the filters open, so the operating point of the CTIA is the
same in every row of a frame.

WAKE rises at cycle 0 of each row with the bias current. The bias is ready
within about 100 ns, the column line comes down from VDDA once TX rises and
settles on the signal level before SHS falls at cycle 20 (the
``wake_settling`` row below), and the row is done, with OUT held, HOLD
released and the column parked again, before cycle 100 (``row_time``). OUT is
valid for a converter from cycle 88 until HOLD falls (cycle 96). It settles
after SHR falls at cycle 84 and TX and SEL fall at cycle 86. After HOLD falls
OUT goes to VSS.

You must run the settle row after every reset or supply start. It charges
VBP and VCN through the filters' bypass and lands them with its landing
shares. The first frame after it releases each pixel for the first time, so
its reads are not valid. Every frame after it is.

Performance
-----------

The figures below come from ``signoff run signoff/tomlux.toml`` in the
``.ci/run`` of commit 2188b8a in a clean clone, which ended in SIGNOFF PASS. The analog rows simulate the
extraction of the pixel, the column load and the DDS stage, with the row
drivers and the column bias as schematics ("extracted" in the last column).
The sign-off's own table calls these figures "on the schematic", because two
blocks are still schematics. The model row compares the real-number model
with the same extracted column at the same corner. The sequencer rows come
from RTL simulation in Icarus and from the OpenROAD flow, which have no
process corner of their own. The active_power and powerdown_current rows
come from the ``.ci/run`` of commit 622ec91 in a clean clone, which also ended
in SIGNOFF PASS. Its ``power`` bench releases row 0 in a first row and
measures the second, so that the measured read, like every read in a frame,
is of a released pixel.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - conversion_gain (uV/e-)
     - at least 15
     - 35.9
     - 30.2
     - 42.2
     - extracted, ``transfer``
   * - integral_nonlinearity (%)
     - at most 2
     - 0.38
     - 0.26
     - 1.41
     - extracted, ``transfer``
   * - read_noise (e- rms, estimate, 70 C)
     - at most 60
     - 50.9
     - 55.5
     - 47.3
     - extracted, ``noise``
   * - dds_offset_sigma (mV, 30 samples)
     - at most 3
     - 2.16
     - 2.18
     - 2.20
     - extracted, ``offset``
   * - wake_settling (ns, 0 C / 70 C)
     - at most 1000
     - 778.4 / 842.0
     - 796.6 / 856.3
     - 748.6 / 823.6
     - extracted, ``wake``
   * - row_time (ns, 0 C / 70 C)
     - at most 5000
     - 4814 / 4817
     - 4819 / 4819
     - 4812 / 4811
     - extracted, ``wake``
   * - active_power (uW)
     - at most 120 at tt
     - 104.9
     - 97.5 (printed)
     - 112.7 (printed)
     - extracted, ``power``, commit 622ec91
   * - powerdown_current (nA)
     - at most 100
     - 0.35
     - 0.27
     - 2.11
     - extracted, ``power``, commit 622ec91
   * - ctia_phase_margin (deg)
     - at least 60
     - 96.6
     - 95.1
     - 94.3
     - extracted, ``loop``
   * - dds_phase_margin (deg)
     - at least 60
     - 73.8
     - 73.5
     - 74.0
     - extracted, ``loop``
   * - full_scale_signal (mV)
     - at least 562
     - 865.4
     - 757.5
     - 978.7
     - extracted with the sequencer RTL, ``readout``
   * - frame_signal (mV)
     - at least 281 at tt
     - 666.9
     -
     -
     - extracted with the sequencer RTL, ``frame``
   * - model_agreement (% of full scale)
     - at most 1
     - 0.27
     - 0.26
     - 0.86
     - model against extracted, ``model``
   * - sequencer_bench (failures)
     - 0
     - 0
     -
     -
     - RTL with the model, ``logic``
   * - sequencer_reset (unknown outputs)
     - 0
     - 0
     -
     -
     - RTL, ``logic``
   * - sequencer_routing (violations)
     - 0
     - 0
     -
     -
     - OpenROAD flow, ``flow``
   * - sequencer_setup_slack (ns, worst of ss_100C_1v60 and ff_n40C_1v95)
     - at least 0
     - 37.65
     -
     -
     - OpenROAD flow, ``flow``
   * - sequencer_hold_slack (ns, worst of ss_100C_1v60 and ff_n40C_1v95)
     - at least 0
     - 0.11
     -
     -
     - OpenROAD flow, ``flow``
   * - read_noise_stretch (e- rms, estimate, 70 C)
     - at most 45, stretch
     - 50.9
     - 55.5
     - 47.3
     - extracted, ``noise``, missed
   * - CTIA margin along the release, S1 open (deg)
     - printed only
     - 20.3
     - 20.5
     - 29.7
     - extracted, ``loop``
   * - unclipped range (fC)
     - printed only
     - 3.63
     - 3.63
     - 3.59
     - extracted, ``readout``

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, resistors and capacitors
high) and ff_hot (1.89 V, 70 C, resistors and capacitors low). The read noise
is taken at 70 C at every corner, and the wake rows at 0 C and 70 C. The
crossings of these corners, recorded once outside CI, meet every limit
("Corner crossings").

The read noise is an estimate from the ``.noise`` spectrum of the chain plus
the reset, hold and bias-filter kT/C added analytically. ngspice has no
periodic noise analysis, so no transient noise run stands behind it. The
offset bench starts from a power-down operating point that ngspice finds only
by its transient fallback in some samples, which moved the ss_cold figure by
about 0.6 mV in earlier runs (design notes, "The offset bench spent most of
its time failing to find an operating point").

Curves
------

.. image:: transfer.png

The photo-response at each corner: OUT against the charge read, with the
eleven charges of the ``transfer`` bench, the five reads of the ``readout``
bench up to 6.5 fC, the best-fit line over the first 400 mV and the end of
the unclipped range.

.. image:: inl.png

The deviation of each ``transfer`` read from its best-fit line, in percent of
400 mV.

.. image:: model.png

The real-number model against the extracted column over the ``model``
bench's 13 charges, with the difference below.

.. image:: noise.png

The terms of the read-noise estimate at 70 C.

.. image:: wake.png

A read of about 400 mV from power-down at 70 C. The column line leaves its
parked level at VDDA when TX rises, settles to the signal level, falls to the
reset level while RST is high, and parks again when TX falls. OUT starts at
VREF when HOLD rises, follows the photo-response once S1 closes at cycle 60
and settles on its held level by cycle 88.

.. image:: offset.png

The dark OUT of the 30 mismatch samples at each corner, less the corner's
mean.

.. image:: loop_ctia.png

.. image:: loop_dds.png

The CTIA loop gain at readout, at the bottom and the top of the swing, and the
DDS loop gain in hold with 500 fF on OUT.

Full scale
----------

The 6 fC of signal does not fit between the reset level and the top of the
column line at any corner. The response leaves its line by 2 % at about
3.6 fC (the unclipped range above), and OUT then bends towards its top of
about 1.3 V. The full-scale output still exceeds the 562 mV that the
conversion-gain limit asks of 6 fC. If your application needs the whole 6 fC
on the line, it must correct the top of the range, for example with the
model's curve at its corner.

Column model
------------

``model/tomlux_column.sv`` is a real-number SystemVerilog model of
``tomlux_column`` for system simulation. Its ports have the column's names in
lower case. The logic ports are ``logic``, and the analog ones are ``real``:
``vdda``, ``vddd`` and ``vss`` in volts, ``ibias`` in amperes, ``pd[0:31]``
the current in amperes that each photodiode draws from its PD node (photo and
dark current), and ``out`` in volts. The photodiode's 150 fF is part of the
island capacitance ``CP_F``. The model runs in Icarus (``iverilog -g2012``).

For each pixel the model holds the charge drawn from its island since its
last release: the photodiode current and the leakage ``LEAKAGE_A``,
integrated exactly for piecewise-constant currents, on top of the pedestal
``PEDESTAL_C`` that the release leaves. While a row is selected with TX and
WAKE high, the column line solves the charge balance of the island

    Q = Ceff (COL - V*) + (Cfb + Cp) L(COL),  Ceff = Cfb + (Cfb + Cp) / A_ctia

between ``COL_BOTTOM_V`` and VDDA, where L(COL) is the drop of PD that the loop
needs once the load leaves saturation, ``KNEE_LOSS_V`` times the softplus of
(COL - ``KNEE_V``) / ``KNEE_WIDTH_V``. With M4 on the column line sits at V*.
The DDS holds the charge of X from the moment AZ opens (the signal level on
CH1 and ``X_CHARGE_C``) and, in hold, solves

    OUT = VREF + (CH1/CH2) (Vsig - Vrst)

with the amplifier's finite gain ``DDS_GAIN`` around its trip level
``VTRIP_V`` and X's other capacitance ``CX_F``, limited softly between
``OUT_BOTTOM_V`` and ``OUT_TOP_V``. While WAKE is low OUT is at VSS and the
column line at VDDA.

The ``model`` bench finds the parameters at each corner from block runs in
the same sign-off run: Cfb and Cp by AC from the photocurrent to PD and to the
column line, V*, the knee and the floor by a DC sweep of the column line
against PD with the loop tied at DC only, the leakage of a deselected pixel
by an operating point, and the DDS's ratio, capacitance, gain, trip level,
VREF and limits by AC and a short read of the DDS with its input driven. Two
short reads of the transistor column, 0.5 and 2.5 fC, give the loop gain at
the signal sample (the column line is a few millivolts short of settled
there), V* and the pedestal with M4 on, and the X charge that puts the dark
read where the column holds it. The linear part of the response therefore
agrees partly by construction. The compressed top, from about 3.5 fC, comes
from the DC sweep and the DDS runs alone, and it carries the largest error.
The bench then reads the same 13 charges, 0 to 6 fC of signal over 0.5 fC of
dark charge, through the model and through the extracted column, and prints
the largest difference of OUT in percent of the column's full scale.

The parameters found in the run above:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - ``CFB_F``
     - feedback capacitance with its parasitics
     - fF
     - 4.282
     - 5.102
     - 3.618
   * - ``CP_F``
     - rest of the island: photodiode, M1's gate, wiring
     - fF
     - 182.2
     - 202.4
     - 163.2
   * - ``CTIA_GAIN``
     - loop gain at the signal sample
     - V/V
     - 2016
     - 1648
     - 4693
   * - ``VSTAR_V``
     - V*, PD and the column line with M4 on
     - V
     - 0.6228
     - 0.6625
     - 0.5778
   * - ``LEAKAGE_A``
     - leakage of a deselected PD besides the photodiode
     - fA
     - 3.1
     - 2.0
     - 142.1
   * - ``PEDESTAL_C``
     - charge that the release leaves on the island
     - fC
     - 0.234
     - 0.269
     - 0.201
   * - ``KNEE_V``
     - column line at the load's knee
     - V
     - 1.706
     - 1.611
     - 1.782
   * - ``KNEE_WIDTH_V``
     - width of the knee
     - mV
     - 41.5
     - 39.3
     - 42.9
   * - ``KNEE_LOSS_V``
     - PD drop per unit of the knee function
     - mV
     - 32.8
     - 26.1
     - 31.3
   * - ``COL_BOTTOM_V``
     - floor of the column line
     - V
     - 0.323
     - 0.362
     - 0.377
   * - ``CH_RATIO``
     - CH1/CH2
     - 
     - 0.9876
     - 0.9892
     - 0.9858
   * - ``CX_F``
     - X's capacitance besides CH1 and CH2
     - fF
     - 609
     - 550
     - 671
   * - ``DDS_GAIN``
     - DDS amplifier's open-loop gain
     - V/V
     - 873
     - 838
     - 899
   * - ``VTRIP_V``
     - amplifier's trip level at X
     - V
     - 0.739
     - 0.592
     - 0.912
   * - ``X_CHARGE_C``
     - charge left on X as AZ opens
     - fC
     - -6.40
     - -1.45
     - -3.18
   * - ``VREF_V``
     - VREF
     - V
     - 0.3156
     - 0.3588
     - 0.2579
   * - ``OUT_TOP_V``
     - top of OUT
     - V
     - 1.721
     - 1.671
     - 1.753
   * - ``OUT_KNEE_V``
     - width of OUT's limits
     - mV
     - 36.4
     - 47.7
     - 46.1
   * - ``OUT_BOTTOM_V``
     - bottom of OUT
     - V
     - 0.056
     - 0.032
     - 0.048

CH2 is fixed at 1 pF, the value drawn, and the ratio carries its spread.

The model is linear below the knee, so it does not show the transistors' INL
of 0.26 to 1.41 %. The records below ran the model outside CI with the
parameters of each corner from the run above (``make model-records
MODEL_PARAMETERS=build/signoff/tomlux/spec/model/CORNER``).

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - linearity: gain (uV/e-)
     - 35.96
     - 30.13
     - 42.98
   * - linearity: INL over the first 400 mV (%)
     - 0.001
     - 0.008
     - 0.001
   * - linearity: unclipped range (fC of signal)
     - 3.24
     - 3.35
     - 2.91
   * - linearity: full scale, 6 pA against 0 (mV)
     - 862.1
     - 755.0
     - 932.3
   * - frame: reads off their expected value by more than 0.5 mV or on the wrong row
     - 0 of 64
     - 0 of 64
     - 0 of 64

The linearity record reads row 0 101 times, 0 to 6 pA of signal in 0.06 pA
steps over a real 1 ms frame with 0.5 pA of dark current and the leakage,
so its full scale counts more dark charge than the ``readout`` bench's and
sits deeper in the compressed top. The frame record runs the sequencer RTL
and the model over three 1 ms frames with a different current on each of the
32 rows, and checks the reads of frames 2 and 3 against the model's
equations evaluated apart, so it checks the timing and the row order rather
than the physics.

Sequencer
---------

``rtl/sequencer.sv`` runs the rows from the 20 MHz clock. Its parameters are
``ROWS`` (32), ``ROW_CYCLES`` (100), ``FRAME_CYCLES`` (20000, a 1 ms frame)
and ``LAND_SHARES`` (128, the landing shares of the settle row).
Every output is registered, and RST_N clears them all asynchronously and
starts the settle row.

The testbench ``tests/logic/sequencer_tb.sv`` runs the sequencer around the
column model from reset through the settle row and four frames. It checks
every control in every cycle against the row sequence, and the rules behind
it: one row selected at a time, RST only inside its own row, RST_END after the
release and before S1 closes again, two SHR phases in every row, SHARE only
with HOLD high and never with TX, 128 landing shares in the settle row, SETTLE only
in the settle row and falling before WAKE, and WAKE low between rows and for
the rest of the frame. It feeds a different charge to each row in every frame
and checks the 96 reads of frames 1 to 3 against VREF + (CH1/CH2) Q/Cfb within
5 % of the signal plus 15 mV. The reset test ``tests/logic/sequencer_reset_tb.sv``
starts Icarus at time zero with no clock edge before reset, asserts reset again
in the middle of a row, and checks every output for X and Z after each reset.

The sequencer goes through the PDK's stock OpenROAD flow on sky130hd by
``flow/sequencer.sh`` at 20 MHz, with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) corners and a 5 % derate on cells and nets. In the run above synthesis gave
328 cells, and the routed block holds 543 instances (100 flip-flops, 133 tap
cells and 78 buffers from timing repair) on a die of 10,385 um2, with no
route violation. The worst setup slack is 37.65 ns at the slow corner and the
worst hold slack 0.11 ns at the fast corner, which is what the flow's hold
repair leaves over its 0.1 ns margin. The flow takes about two minutes on two
cores.

Limitations
-----------

With every row read in turn, the dark level of row 0 read in the third frame
after reset spreads by 4.81 mV at ff_hot (12 samples outside CI, commit
1bb2dda, extracted, "Mismatch and start-up runs") against the 3 mV limit.
The settle row leaves the held VBP and VCN a few millivolts away from the
level that the row shares hold them at, the shares close about 9 % of that
gap a frame, and the CTIA multiplies each move of VBP between a pixel's
release and its read by about 30 (design notes, "Offset with the other rows
read: the boost ends before the bypass opens"). Expect the dark level of the
first frames after reset to drift by several millivolts and to spread by more
than the offset row above, for some 40 frames.

The high level of SEL is VDDD, and the row select device sits in the source of
the input device, so a change of a supply between a pixel's release and its
read 1 ms later moves its output. The column's supply sensitivity between
release and read, from the ``noise`` bench (AC at 1 kHz in the readout state,
70 C, extracted, ``vddd_e_per_mv`` and ``vdda_e_per_mv``), is:

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ss_cold
     - ff_hot
   * - VDDD (e- per mV)
     - 2.08
     - 3.74
     - 0.90
   * - VDDA (e- per mV)
     - 0.50
     - 0.53
     - 0.40

Both miss the 0.5 e- per mV that the design aims at (design review, R25), so
keep VDDD, and to a lesser degree VDDA, quiet over each 1 ms frame: 10 mV of
VDDD wander between a release and its read costs up to 37 e-.

The freeze of the reset noise depends on the V* replica VBR, whose mismatch
moves it by a few hundred nanoseconds across columns (design notes, "The
release replica's mismatch"). The read noise of the samples run stays within
the limit, but its margin varies from column to column.

Layout
------

.. image:: pixel_layout.png

The pixel is 30 by 31.25 um, so 32 pixels abut into a 1 mm column. COL and VCN
run vertically on metal 2, SEL, RST and VSS horizontally on metal 1, and the
upper part of the cell is left empty for the photodiode.

.. image:: column_load_layout.png

.. image:: dds_layout.png

The column load (30 by 23 um) and the DDS stage (30 by 121 um, CH1 and CH2 in
common centroid with a ring of dummies) fit the column pitch.

Plots
-----

The curves are drawn by ``scripts/plot_datasheet.py`` (``make datasheet-plots
RUNS=build/signoff/tomlux/spec``) from the spec folder of the sign-off run
above, and the layout pictures by ``make layout-pictures``.
