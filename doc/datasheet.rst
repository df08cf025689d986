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
SETTLE high for the first 80 and no row selected. It then reads the 32 rows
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
     - RST_IN[r] falls and the row driver releases the reset line, fast to the
       knee and then at about 0.065 mV/ns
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

Figures are from the sign-off run made by ``make check`` (schematic netlists).
Where a row has two values at a corner, they are at 0 C and 70 C. The offset is
the sigma of 30 mismatch samples. Rows not in the table (the model's agreement
and the sequencer's bench, reset test and flow) are not built yet.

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
     - 29.9
     - 24.7
     - 37.3
   * - integral_nonlinearity
     - at most 2
     - %
     - 0.446
     - 1.27
     - 1.61
   * - read_noise
     - at most 60
     - e- rms
     - 105.8
     - 121.7
     - 91.6
   * - dds_offset_sigma
     - at most 3
     - mV
     - 2.35
     - 2.27
     - 1.97
   * - wake_settling
     - at most 1000
     - ns
     - 692.8 / 728.8
     - 847.2 / 824.4
     - 610.9 / 651.3
   * - row_time
     - at most 5000
     - ns
     - 4807 / 4807
     - 4809 / 4809
     - 4805 / 4805
   * - active_power
     - at most 120
     - uW
     - 71.0
     - 
     - 
   * - powerdown_current
     - at most 100
     - nA
     - 0.0724
     - 0.0575
     - 0.358
   * - ctia_phase_margin
     - at least 60
     - deg
     - 102.5
     - 99.4
     - 99.6
   * - dds_phase_margin
     - at least 60
     - deg
     - 73.9
     - 73.9
     - 74.0
   * - frame_signal
     - at least 281
     - mV
     - 557.2
     - 
     - 
   * - full_scale_signal
     - at least 562
     - mV
     - 883.0
     - 762.7
     - 995.4
   * - OUT top for full scale
     - printed only
     - V
     - 1.32
     - 1.22
     - 1.41
   * - column line top for full scale
     - printed only
     - V
     - 1.64
     - 1.54
     - 1.74
   * - VREF
     - printed only
     - V
     - 0.316
     - 0.359
     - 0.258
   * - Cfb (fitted by the noise bench)
     - printed only
     - fF
     - 5.46
     - 6.75
     - 4.41
   * - CTIA loop time constant
     - printed only
     - ns
     - 154
     - 148
     - 164
   * - smallest CTIA margin along the release
     - printed only
     - deg
     - 40.7
     - 44.0
     - 44.0
   * - active power
     - printed only
     - uW
     - 71.0
     - 65.8
     - 77.0

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, resistors and capacitors
high) and ff_hot (1.89 V, 70 C, resistors and capacitors low). The read noise is
taken at 70 C at every corner, and the wake rows at 0 C and 70 C.

The read noise is an estimate from the ``.noise`` spectrum of the chain plus
reset and hold kT/C added analytically. It misses the 60 e- limit at every
corner, mostly through the bias path's noise; the design notes give the terms.

.. image:: transfer.png

The transfer plot shows OUT above the first read against the photo-charge for
the nine charges of the ``transfer`` bench at each corner.

.. image:: wake.png

The wake plot shows a read of about 400 mV from power-down at tt. The column
line leaves its parked level at VDDA when TX rises, settles to the signal
level, falls to the reset level while RST is high, and parks again when TX
falls. OUT starts at VREF when HOLD rises and is held from cycle 60.

Full scale
----------

V* sits near 0.6 V, higher than planned, so the full 6.6 fC of signal and dark
charge does not fit between the reset level and the top of the column line at
any corner. The column line tops out at the figures in the results table and
the full-scale output still exceeds the 562 mV that the conversion-gain limit
asks of 6 fC.

Plots
-----

The plots are generated by ``scripts/plot_datasheet.py`` from the ``transfer``
and ``wake`` runs of a sign-off run.
