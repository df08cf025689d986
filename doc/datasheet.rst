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
are held on switched-capacitor filters whose time constants (10 ms and 6 ms)
are long against the 1 ms between a pixel's release and its next read, so
their noise is common to both.

The pixel, the column load and the DDS stage are drawn, and every figure in
this datasheet comes from their extraction, with the row drivers and the
column bias as schematics, unless it says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.71 to 1.89 V
   * - VDDD
     - supply
     - row-driver supply, at the same voltage as VDDA
   * - VSS
     - supply
     - ground
   * - IBIAS
     - input
     - 5 uA bias current, present while WAKE is high; parked at VSS otherwise
   * - WAKE
     - input
     - wakes the column bias, the load and the DDS amplifier
   * - SETTLE
     - input
     - high in the settle row after reset: the bias filters are bypassed and charged
   * - BOOST
     - input
     - high in the first part of the settle row only: the bias masters run at four
       times their current to charge the held nodes; must fall while SETTLE is
       still high
   * - TX
     - input
     - turns the shared load on; while low the column line is parked at VDDA
   * - SHS
     - input
     - DDS auto-zero and CH2 on VREF; falling edge samples the signal level
   * - SHR
     - input
     - closes S1 from the column line to CH1; falling edge samples the reset level
   * - HOLD
     - input
     - joins CH2 to OUT
   * - RST_END
     - input
     - column-wide, takes the selected reset line to VSS at the end of its release
   * - SEL_IN[31:0]
     - input
     - row select, one row at a time
   * - RST_IN[31:0]
     - input
     - pixel reset; its falling edge starts the tapered release of the reset line
   * - PD[31:0]
     - analog
     - photodiode cathodes, about 150 fF each
   * - OUT
     - output
     - DDS output, VREF plus the photo-response, valid from cycle 84 to cycle 96, drives up to 500 fF

Operation
---------

One row takes 100 cycles of the 20 MHz clock. After reset the sequencer
(``rtl/sequencer.sv``) runs one settle row, with WAKE high for 96 cycles,
SETTLE high for the first 80, BOOST high for the first 40 and no row
selected. The masters of VBP and VCN run at four times their current while
BOOST is high and at their own current for the last 40 cycles of the bypass,
so the held nodes are left at the level of the masters as a row sees them. It then reads the 32 rows
back to back and leaves the column powered down for the rest of each 1 ms
frame. The first frame after the settle row releases every pixel for the first
time and is not valid.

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
     - TX, SEL[r] and RST_END fall
   * - 96
     - HOLD and WAKE fall, the column parks and the bias filters share their
       samples

Results
-------

Figures are from ``signoff run signoff/tomlux.toml`` on the extraction of the
pixel, column load and DDS, with the row drivers and column bias as
schematics, in the ``.ci/run`` of commit aa5ae4f in a clean clone. The offset is the sigma of
30 mismatch samples a corner. The model's agreement and the sequencer's
bench, reset test and flow are not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - conversion_gain
     - at least 15
     - uV/e-
     - 35.9
     - 30.2
     - 42.2
   * - integral_nonlinearity
     - at most 2
     - %
     - 0.38
     - 0.26
     - 1.41
   * - read_noise (estimate, 70 C)
     - at most 60
     - e- rms
     - 50.9
     - 55.5
     - 47.3
   * - dds_offset_sigma
     - at most 3
     - mV
     - 2.16
     - 2.18
     - 2.20
   * - wake_settling (0 C / 70 C)
     - at most 1000
     - ns
     - 778.4 / 842.0
     - 796.6 / 856.3
     - 748.6 / 823.6
   * - row_time (0 C / 70 C)
     - at most 5000
     - ns
     - 4814 / 4817
     - 4819 / 4819
     - 4812 / 4811
   * - active_power
     - at most 120 (tt)
     - uW
     - 88.9
     - 82.4 (printed)
     - 96.0 (printed)
   * - powerdown_current
     - at most 100
     - nA
     - 0.52
     - 0.50
     - 2.25
   * - ctia_phase_margin
     - at least 60
     - deg
     - 96.6
     - 95.1
     - 94.3
   * - dds_phase_margin
     - at least 60
     - deg
     - 73.8
     - 73.5
     - 74.0
   * - full_scale_signal
     - at least 562
     - mV
     - 865.4
     - 757.5
     - 978.7
   * - frame_signal
     - at least 281 (tt)
     - mV
     - 666.9
     - 
     - 
   * - CTIA margin along the release, S1 open
     - printed only
     - deg
     - 20.3
     - 20.5
     - 29.7
   * - unclipped range
     - printed only
     - fC
     - 3.63
     - 3.63
     - 3.59

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, resistors and capacitors
high) and ff_hot (1.89 V, 70 C, resistors and capacitors low). The read noise is
taken at 70 C at every corner, and the wake rows at 0 C and 70 C. The
crossings of these corners, recorded once outside CI, meet every limit
("Corner crossings").

The read noise is an estimate from the ``.noise`` spectrum of the chain plus
the reset, hold and bias-filter kT/C added analytically. Every row of the
table meets its limit at every corner. The offset bench starts from a
power-down operating point that ngspice finds only by its transient fallback
in some samples, which moved the ss_cold figure by about 0.6 mV in earlier
runs (design notes, "The offset bench spent most of its time failing to find
an operating point").

One offset case misses. With every row read in turn, the dark level of row 0
read in the third frame after reset spreads by 4.81 mV at ff_hot (12 samples
outside CI, commit 1bb2dda, "Mismatch and start-up runs") against the 3 mV
limit. The settle row leaves the held VBP and VCN a few millivolts away from
the level that the row shares hold them at, the shares close about 9 % of
that gap a frame, and the CTIA multiplies each move of VBP between a
pixel's release and its read by about 30 (design notes, "Offset with the
other rows read: the boost ends before the bypass opens"). Expect the dark
level of the first frames after reset to drift by several millivolts and to
spread by more than the offset row above, for some 40 frames.

.. image:: transfer.png

The transfer plot shows OUT above the dark read against the photo-charge for
the eleven charges of the ``transfer`` bench at each corner.

.. image:: wake.png

The wake plot shows a read of about 400 mV from power-down at tt. The column
line leaves its parked level at VDDA when TX rises, settles to the signal
level, falls to the reset level while RST is high, and parks again when TX
falls. OUT starts at VREF when HOLD rises, follows the photo-response once S1
closes at cycle 60 and is held from cycle 84.

Full scale
----------

The 6 fC of signal does not fit between the reset level and the top of the
column line at any corner: the response leaves its line by 2 % at about
3.5 fC (the unclipped range above). The full-scale output still exceeds the
562 mV that the conversion-gain limit asks of 6 fC.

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

The plots are generated by ``scripts/plot_datasheet.py`` from the ``transfer``
and ``wake`` runs of a sign-off run (here the ``.ci/run`` of commit aa5ae4f),
and the layout pictures by ``make layout-pictures``.
