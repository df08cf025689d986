Design notes
============

These notes record each design failure met while the column was built, with
its cause and the fix taken. Figures are from simulations of the column
(``signoff sim signoff/tomlux.toml BENCH --corner CORNER``). Notes written
before the pixel, column load and DDS were drawn come from the schematic; each
later note says whether its figure comes from the schematic or the extraction.

Leakage out of the photodiode node was a simulator artefact
-----------------------------------------------------------

The first ``offset`` run at tt held OUT at 566 mV after 1 ms of dark
integration, about 150 mV above VREF plus the dark charge. The photodiode node
lost 1.8 fC in 1 ms where 0.5 fC of dark current was expected. A sweep of the
reset device M4 alone showed a constant 0.68 pA out of its source at 0.68 V,
whatever its gate and drain did: ngspice's default gmin of 1 pS across each
junction. The configuration now sets ``gmin=1e-15``, after which M4 leaks
1.4 fA at tt and the dark level reads 439 mV. Any bench that judges leakage
must keep this option.

The first row driver cost half the column's simulation time
-----------------------------------------------------------

The first row driver had 27 transistors, two 100 nA bias branches of its own
and five VBR gates. With 32 drivers it held 78 % of the column's transistors,
drew about 7 uA from VDDD while awake, and loaded VBR with about 5 pF that a
100 nA reference could not charge within a row. The readout bench took 38 s
for 16 us. The driver was redrawn with 16 transistors and no bias branch: the
knee clamp is a replica of M4 scaled by 16 whose source sits on VBR, and the
slow slope comes from one long nMOS whose gate is VBR. VBR is now a replica of
V* (an lvt diode at the input device's length and current density, 1.3 uA in
``column_bias``). The readout bench now takes 19 s.

The release is not yet the planned two-slope release. The clamp hands over to
the slow sink near 1.19 V at tt, the slope is about 0.17 mV/ns, and RST is
pulled to VSS only when SEL_IN falls at cycle 62. The ``noise`` bench finds the
reset noise frozen at R(M4)·Cfb of 230 ns at tt, which with the 154 ns loop
time constant gives 1.67 kT·Cfb per release rather than the planned 1.1.

VREF of 0.35 V left no gain at the top of OUT
----------------------------------------------

With VREF at 0.35 V the top of a 1.2 V output range is 1.55 V, where the DDS
amplifier's open-loop gain falls to 36.7 dB at ss_cold (block bench of the DDS
alone). The VREF diode in ``column_bias`` was made three times wider (480 um2),
which gives 0.316 V at tt, 0.359 V at ss_cold and 0.258 V at ff_hot. The plan's
0.25 V would need a diode ten times wider again.

S1 lagged the column line near 1 V at ss_cold
---------------------------------------------

``transfer`` at ss_cold first gave an INL of 2.22 %, over the 2 % limit. The
column-line difference between signal and reset was linear to 1 mV, but OUT
was up to 14 mV high on the reads whose signal level sat near 1.0 V. At the
moment SHS fell, CH1's plate lagged the column line by 12.9 mV there: the S1
transmission gate (W=0.42 um on both sides) is weakest in that range at 1.71 V
and 0 C while the column line is still settling from its parked level. S1 was
widened to W=1 um (nMOS, lvt) and W=2 um (pMOS), and the INL at ss_cold is now
1.27 %.

An earlier S1 made of standard devices left a dead zone near 0.8 V at ss_cold
(block bench of the DDS), which is why its nMOS is lvt.

The feedback capacitor's perimeter term
---------------------------------------

A 1.63 um square MIM capacitor gave 6.6 fF rather than the 5.3 fF of its area
alone, because the kit's model carries a perimeter term. Cfb is 1.45 um square,
5.46 fF at tt (fitted by the ``noise`` bench), 6.75 fF at ss_cold and 4.41 fF
at ff_hot.

V* is higher than planned, so full scale compresses
----------------------------------------------------

The plan asks for V* of at most 0.45 V at ss_cold. An lvt input device with a
gate capacitance near 12 fF needs 0.58 to 0.66 V at 40 uA (block bench of the
pixel). The reset level therefore sits near 0.6 V, and 6.6 fC on 5.3 fF cannot
stay unclipped at any corner. ``readout`` shows the top of the column line at
1.64 V (tt), 1.54 V (ss_cold) and 1.74 V (ff_hot), and full scale still reads
883, 763 and 995 mV against the 562 mV limit.

The loop is slower than budgeted
--------------------------------

The plan budgets a CTIA loop time constant of 40 ns. The column line carries
1.76 pF (the held-off pixels add their feedback capacitors in series with their
photodiodes), and the loop time constant measured by the ``noise`` bench is
154 ns at tt, 148 ns at ss_cold and 164 ns at ff_hot. This slows the wake
settling (611 to 847 ns against the 1000 ns limit) and raises the reset-noise
factor.

Read noise is over the limit, mostly from the bias
--------------------------------------------------

The ``noise`` bench of the sign-off run made by ``make check`` estimates, at
70 C:

.. list-table::
   :header-rows: 1

   * - Term (e- rms)
     - tt
     - ss_cold
     - ff_hot
   * - Reset, two releases
     - 58.0
     - 65.0
     - 51.9
   * - Chain, white
     - 79.1
     - 92.1
     - 67.3
   * - Chain, flicker over 1 ms
     - 39.4
     - 45.6
     - 34.1
   * - Hold
     - 4.1
     - 5.0
     - 3.3
   * - Total
     - 105.8
     - 121.7
     - 91.6

The chain is split by block: at tt the bias path gives 84.9 e-, the read pixel
20.7 e-, the column load 12.8 e- and the DDS 3.4 e-. The bias path is the cause.
VBP is mirrored 1:10 from a 4 uA master with no filter beyond a 0.84 pF share
capacitor, and the master's and the VBD reference's noise reach the load
current multiplied by the mirror ratio. Because the chain is sampled twice
1 ms apart (the previous read's release and this read's transfer), low-frequency
bias noise does not cancel. The next step is to filter VBP and VCN with a
time constant long against the 5 us row, holding the filter capacitor's charge
through power-down, and to move a reset below kT·Cfb into the baseline as the
plan foresees when the first total exceeds 60 e-.

The loop could not be opened at a port
--------------------------------------

The CTIA's feedback capacitor and input device both sit inside the pixel, and
the DDS's hold capacitor inside the DDS, so no port carries the loop alone. The
``loop`` bench therefore measures the closed-loop response (the photocurrent to
the column line, and the column line to OUT) and recovers the loop gain from
the ideal response fitted at 1 kHz, where the loop gain is large. The first
ladder through the release drove the row driver's input instead of the reset
line itself, and gave the same margin at every level. The ladder now forces the
reset line of row 0 over its driver.

The noise deck lost its transient to a large inductor
-----------------------------------------------------

The noise bench needs a DC path that closes the island at the readout operating
point but is open to the noise. A 1e15 H inductor across it stopped the release
transient at its first step (timestep too small), and a 1e15 Ohm resistor alone
let the operating point latch with the column line at VDDA. The inductor now
has a resistor in series that is 1e15 Ohm during the transient and 1 Ohm for
the small-signal runs.

d_cosim printed errors that void a run
--------------------------------------

The first ``frame`` bench ran the sequencer in d_cosim with a digital clock and
read 557 mV of signal, but ngspice printed about 300 lines of "time reversal in
Icarus Shim VPI" while it ran: the analog solver rejected steps after Icarus had
already advanced, and Icarus cannot go back. The sign-off voids any run that
prints an ngspice error. The sequencer has no input but its clock and reset, so
its row-0 controls are now recorded from the RTL in Icarus at build time
(``bench/sequencer_playback.sv``) and played back through a ``d_source``. Note
that the RTL's outputs are unknown until the first clock edge when reset starts
low without an edge; the playback pulses reset low at 1 ns so that the
asynchronous reset acts at once.

The CTIA margin falls while M4 is partly on
-------------------------------------------

The ``loop`` bench's ladder of reset-line levels from 0.9 to 1.4 V shows the
lag network that a partly-on M4 forms with Cfb: the smallest CTIA margin along
the release is 40.7 degrees at tt, 44.0 degrees at ss_cold and 44.0 degrees
at ff_hot, against 99 to 102 degrees with M4 off. The locked margin row is taken
at readout with M4 off and holds; the release figure is printed only. Which
part of the release crosses the worst level has not been checked, and the
release transient at ss_cold has not yet been checked for ringing (listed in
the pending list).

Dark level of a real frame at ff_hot
------------------------------------

``make frame CORNER=ff_hot`` (run once outside CI) read 432.3 mV on OUT for
the dark frame, 174 mV above the 258 mV of VREF at ff_hot. The dark charge
alone, 0.5 pA for the 0.997 ms between the release and the next transfer on
the 4.41 fF of Cfb at ff_hot, accounts for 113 mV. The ``readout`` bench at
ff_hot, whose dark read integrates for 5 us, reads 156 mV above VREF for
0.5 fC, so about 43 mV is a pedestal of the release itself (M4's charge as the
reset line falls). The remaining 18 mV, found by difference between these two
runs, corresponds to about 0.08 fC, or 0.08 pA of leakage into the photodiode
node over 1 ms against the 0.1 pA budget. The same frame read 702 mV of signal
for 3 pA.

Read noise: three recorded attempts
-----------------------------------

The read-noise row is an estimate from ``.noise`` of the chain plus reset,
hold and filter kT/C added analytically, at 70 C. Each attempt below ran the
``noise`` bench on the schematic at every corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt (e-)
     - ss_cold (e-)
     - ff_hot (e-)
   * - 1
     - first cut: VBP mirrored 1:10 with no filter, CH1 on COL during the
       release, Cfb one 1.45 um square
     - 105.8
     - 121.7
     - 91.6
   * - 2
     - VBP and VCN on switched-capacitor filters with a settle row, S1 open
       during the release, RST_END, Cfb two 1.95 um squares in series, slow
       slope 0.08 mV/ns
     - 53.3
     - 58.7
     - 48.7
   * - 3
     - Cfb two 1.8 um squares in series, slow slope 0.065 mV/ns
     - 49.9
     - 55.0
     - 45.7

The terms of attempt 3 at ss_cold, the worst corner, are reset 46.9 e-
(factor 1.134, loop 66.7 ns with S1 open, freeze 498 ns), chain white 24.1 e-,
chain flicker 13.8 e-, hold 3.9 e- and the filters' own kT/C 6.1 e-. The
chain splits into the read pixel 22.9 e-, the column load 14.1 e-, the bias
path that stays unfiltered 6.0 e- and the DDS 3.2 e-. The sign-off run on the
extraction is in the README.

Moving the filters from the plan's continuous 10 ms RC to switched capacitors
was forced by the resistor: a gigaohm has no practical form in the PDK, while
a 30 fF sample capacitor shared once a row with 10 pF gives the same time
constant. The filter's own noise is then kT·Cs/Ch² per share, and 32 shares
fall between a pixel's release and its next transfer.

Holding VCN on 1 pF cost the CTIA 13 dB of gain
-----------------------------------------------

The first held VCN had 1 pF, so that the settle row could charge it. The
``noise`` bench at tt then fitted an effective feedback capacitance of
5.97 fF against 4.41 fF drawn: the loop gain at low frequency had fallen from
about 54 dB to 41 dB. The 32 cascodes' gate-drain overlap couples COL into the
held VCN, which no longer sits on a diode, so the cascode's gate follows its
drain. Tying VCN to its master at AC restored 4.76 fF but let the master's
noise in (20 e- of bias noise). The held VCN is now 5 pF, which keeps the
coupling under 0.5 %.

The settle row could not charge the held nodes
----------------------------------------------

With 10 pF on VBP and 5 pF on VCN, the masters' 4 uA and 2 uA slew them by
0.4 V/us each, and from power-on they had not settled when SETTLE
fell. Each master now runs at four times its current during the settle row,
through a second device of three times its size at the same current density,
switched on its drain side so that its level does not move. Two slips were
found on the way. A switch in the source of the added VBP diode dropped VBP by
10 mV against the normal master. The nMOS switch that joins the added VCN
current source passed 1 V with its body at VSS and left VCN 37 mV low, so it
is now lvt. The VCN master's foot switch was widened to W=8 um because the
fourfold current raised VCN by 6.5 mV. After these, the settle row lands the
held VBP within 0.1 mV and the held VCN within 1 mV of the masters at tt
(``readout`` bench, schematic).

Filter switches that could not open or close
---------------------------------------------

The first VCN filter used pMOS switches, so that their gates at VDDA would
hold off the master parked at VSS. At 1 V with the n-well at VDDA they did not
turn on, and the held VCN stayed at 0.6 V, which left the CTIA without a
cascode and COL at VDDA. The VCN master now parks at VDDA, with its diode's
source opened by WAKE, and every filter switch is an lvt nMOS whose gate at
VSS holds it off by about -1 V against the parked master.

The series Cfb has no DC path
-----------------------------

The middle node of Cfb's series pair connects only to capacitors. Every
operating point failed and fell back to ngspice's transient operating point,
which left the AC benches wrong (the DDS margin read 10.8 degrees and the CTIA
41.6 degrees in the DDS layout's first runs). Every configuration now sets
``rshunt=1e15``, a shunt from every node to ground that carries under 1 fA at
these voltages.

The kit's L=20 um bin gave no operating point
---------------------------------------------

Lengthening the release's slow sink to L=20 um made the operating point fail
at ss_cold at 70 C, with every node NaN, and L=16 um at the same width did
not. The slow slope comes instead from L=16 um and 380 fF on RST (now about
620 fF, see "Reset factor: the release clamp and the RST capacitor").

The INL was read beyond the photo-response it is defined over
-------------------------------------------------------------

The ``transfer`` bench fitted its line over every read, up to 650 mV of
response at ff_hot, where the top of the range starts to compress, and the
drawn pixel's first run read 2.62 % there (schematic wire loads removed). The
INL is defined over a 400 mV photo-response, so the fit now takes the reads up
to the first that reaches 400 mV, from eleven charges of 0.25 fC.

INL at ss_cold: S1 lagged the column line again
-----------------------------------------------

The sign-off run on the extraction read an INL of 2.28 % at ss_cold against
2 %, with steps of 39 to 55 mV between equal charges. Three attempts are
recorded, each from ``transfer`` at ss_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - INL at ss_cold
     - Netlist
   * - 1
     - VREF 100 mV higher, from a standard-threshold diode
     - 8.2 %, dropped
     - extraction
   * - 2
     - S1's pMOS made lvt, same size
     - 1.12 %, dropped for its leakage
     - schematic DDS, extracted pixel and load
   * - 3
     - S1 four times wider (nMOS lvt W=4 um, pMOS W=8 um, L=0.5 um)
     - 1.18 %, kept
     - schematic DDS, extracted pixel and load

A probe run (CH1's plate Y, COL, VREF and X saved at every read) showed the
column line stepping evenly to within 3 mV, while the DDS added up to 13 mV
on the reads whose signal level sat between 1.00 and 1.10 V. At the moment
SHS fell, Y still sat 7 to 12 mV above COL there: the column line comes down
from its parked level at VDDA after TX rises, and at 1.71 V and 0 C both
halves of S1 are near threshold at 1 V. This is the fault of the first cut
(note above) come back, because the drawn pixel and the longer release left
COL less time to settle. The same run at ``reltol=1e-4`` gave the same INL
(2.26 %), so it is not an artefact of the solver.

An lvt pMOS closed the gap, but it leaks 31 nA at V_SG = 0 at ff_hot (W=2 um,
L=0.5 um, device alone) from COL, parked at VDDA after TX falls, into Y while
OUT is held, so it was not kept. Four times the width of both halves at
standard threshold for the pMOS gives 1.18 % at ss_cold, 0.49 % at tt and
1.43 % at ff_hot with the DDS as schematic. A variant with a short nMOS
(lvt, W=2 um, L=0.15 um) gave 1.28 % at ss_cold. Drawn as four fingers a
device, the wider S1 gives 1.19 % at ss_cold on the extraction
(``signoff sim signoff/tomlux.toml transfer --corner ss_cold``), and the DDS
passes its own sign-off (DRC, LVS and ``dds_loop``).

What remains of the INL at ss_cold is mostly the first read, whose step is
40 mV against 47 to 48 mV for the rest. VREF has not settled when SHS falls:
it is pulled to VSS in power-down and restarted each row, and CH2's plate Z,
left at the last OUT through power-down, moves it at the next wake. VREF at
the end of SHS therefore depends on the previous row's OUT, by -2.5 to
+2 mV over the transfer bench at ss_cold, a row-to-row crosstalk of about
0.4 % of the step. A clamp of Z to VSS in power-down did not remove it
(1.16 %), because X still floats at a level set by the last OUT. The DDS now keeps AZ and RF
closed while WAKE is low (a NOR of SHS and WAKE_BAR in the SHS driver), so X
and Z start every row from VSS. S1 is closed in power-down too (the same NOR
in the SHR driver), because with X held at VSS the open S1 leaked from the
parked COL into CH1 and the power-down current at ff_hot rose to 1.373 nA.
With both, VREF at the end of SHS is constant to 0.1 mV, the INL is 0.237 %
at ss_cold and 1.35 % at ff_hot, the worst wake settling at tt is 836.6 ns and
the power-down current at ff_hot 0.919 nA (``signoff sim signoff/tomlux.toml
BENCH`` at each corner, extracted DDS, before the guarded held nodes were
merged), and the DDS passes its own sign-off.

Offset at ss_cold was the solver's, not the circuit's
-----------------------------------------------------

The offset sigma read 5.05 mV at ss_cold against 3 mV in the sign-off run,
with two samples 15 mV away from the rest. A probe run of 16 samples showed
that OUT follows the column line's difference between signal and reset to
0.4 mV sigma, and that the outliers came from the frozen reset level of row 0
moving by -18 and +12 mV between the frame-1 and frame-2 releases. Rerun at
tighter truncation tolerance, sample 8 gave 471.03 mV at the default
``reltol`` of 1e-3, 455.14 mV at 1e-4 and 455.53 mV at 1e-5, and sample 14
gave 448.77, 451.10 and 451.56 mV. The ``offset`` bench now runs at
``reltol=1e-4``, which takes about 1.7 times as long. It gives 1.83 mV from
30 samples at ss_cold (451.1 to 459.0 mV) with the extracted core as drawn
before S1 was widened (``signoff sim signoff/tomlux.toml offset --corner
ss_cold --samples 30 -j 3``). The held VBP moved by -23 to +14 uV between the
two releases in that probe run, so the start-up drift suspected before is
not what set the spread.

The two-frame run with all 32 rows read (``offset_frame``, ff_hot, 12 samples,
default tolerance) gave 11.17 mV. Two of its samples rerun at ``reltol=1e-4``
moved from 391.2 to 433.1 mV (sample 10) and from 439.3 to 440.2 mV
(sample 8), so that figure too is set by solver error. The deck now runs at
1e-4. Rerun at that tolerance with the held nodes started discharged (about
30 minutes a sample), its 12 samples give 7.68 mV, still over the limit, and
``dark_with_other_rows`` stays pending as missed ("Mismatch and start-up
runs", note 3).

Passive guards could not hold the held nodes to 10 fA
-----------------------------------------------------

The held VBP lost about 0.5 pA at ff_hot in power-down through the junctions
of its single short switches, and a device check put about 70 fA on every
minimal n+ diffusion at 1 V there. A guard made of the sample capacitor alone
cannot work: the junction current saturates after a few tens of mV of
reverse bias, so the guard must stay within about 5 mV of the held node for
the whole millisecond, and the sample capacitor's own 70 fA would move its
30 fF by volts in that time.

Each held node is now reached by one minimum standard-threshold nMOS in its
own p-well, whose body is the sample node, so the held side of the junction
has no bias across it. The share closes only while HOLD is high and TX low
(cycles 86 to 96) and in the settle row, and the settle bypass switches were
removed. In power-down a unity-gain amplifier of about 0.65 nA at ff_hot,
biased by the leakage of an ungated lvt pMOS, holds the sample node at the
held level through a small switch; a cascoded mirror brought its offset from
about -4 mV to -0.2 mV (VBP) and -0.3 mV (VCN). The p-well to deep n-well
diode is left out of the schematic, because it made the column's transient
crawl. Its leak lands on the sample node, which the guard supplies.

The droop bench (``signoff sim tests/mismatch/mismatch.toml held_droop
--corner ff_hot --samples 0 -j 1``, held nodes as schematic) now measures from
1020 to 2020 us, because the +815 uV that VCN first showed was not leakage.
The 32 pixels' cascode sources relax towards VDDA after the row and pull VCN
up through the cascodes' gate capacitance for about 1 ms at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - VBP droop, leak
     - VCN droop, leak
     - Guard offset VBP, VCN
   * - single short switches (before)
     - ff_hot
     - -50.8 uV, -508 fA
     - +773 uV, +3.9 pA (window 20 to 1020 us)
     - none
   * - simple guard amplifier
     - ff_hot
     - -1.3 uV, -13 fA
     - +915 uV (pixel coupling, old window)
     - -5.45 mV, -6.41 mV
   * - longer amplifier devices
     - ff_hot
     - -0.9 uV, -9 fA
     - -3.3 uV, -17 fA
     - -3.77 mV, -4.51 mV
   * - cascoded mirror (kept)
     - ff_hot
     - -0.2 uV, -2 fA
     - -1.8 uV, -9 fA
     - -0.24 mV, -0.34 mV
   * - cascoded mirror
     - tt
     - +1.7 uV, +17 fA
     - +142.9 uV, +714 fA
     - +34 mV, +16 mV
   * - cascoded mirror
     - ss_cold
     - -1.2 uV, -12 fA
     - +92.3 uV, +462 fA
     - +4.3 mV, -5.6 mV

The budget of 10 fA at ff_hot is met on both nodes. About 5 fA of the VCN
figure there is the dark-current ramp of the pixels coupling into VCN (a run
with the dark current off gave -11 fA instead of -17 fA). At tt and ss_cold
the guard amplifier's leakage bias is far weaker, its offset is larger, and
the VCN figures are still set by the slower relaxation of the pixels'
cascode sources; that cause is inferred and not probed. No mismatch run of
the guard was made; about 2 mV of random guard offset would give roughly
4 fA sigma at ff_hot. With the change the power-down current at ff_hot is
2.30 nA (was 0.953 nA), and at tt the read noise is 51.65 e-, the worst wake
settling 852.4 ns and the offset sigma 1.87 mV over 30 samples (each from
``signoff sim signoff/tomlux.toml BENCH`` at that corner, extracted core).

The offset bench spent most of its time failing to find an operating point
-------------------------------------------------------------------------

The CI run after the guarded held nodes and the DDS reset took 78 minutes,
and the ``offset`` row's 90 runs made most of it. A run of ss_cold sample 1
by hand with ``rusage all`` took 532 s, of which the transient was 142 s:
at ``reltol=1e-4`` the power-down operating point failed the first
iteration, both gmin steppings and source stepping before ngspice fell back
to its transient operating point. The deck now calls ``optran 1 0 0 100n 10u
0`` before the transient, which keeps the first iteration and goes from there
to the transient operating point at once: the same sample took 62 s.

The operating point in power-down is not unique. Each floating node (the
middle node of every series Cfb, the pixels' inner nodes, the held VBP and
VCN) lands where the method leaves it: sample 1 read 444.45 mV after the
failed steppings, 446.35 mV with ``optran 1 0 0`` and 443.56 mV with
``optran 0 0 0``. At ss_cold the sigma of 30 samples was 3.28 mV after the
failed steppings (the CI run), 3.31 mV with ``optran 0 0 0`` (a probe deck
with the same controls) and 2.67 mV with ``optran 1 0 0`` (``signoff sim
signoff/tomlux.toml offset --corner ss_cold``, extracted core). The next CI
run, with ``optran 1 0 0``, read 778.4 mV in tt sample 25 against 430 to
439 mV in the others: its operating point had put the held VBP at 8.9 V, a
level that the node's leakage alone allowed.

The deck now starts the held VBP and VCN and their sample nodes discharged
(``.ic`` at 0 V), as at power-on, and the settle row charges them from the
masters. With that the first iteration converged in tt samples 24 and 25,
which read 435.26 mV (435.10 mV before) and 432.71 mV. In the CI run of
commit 84c612a (extraction) the row reads 1.93 mV at tt, 2.67 mV at ss_cold
(445.25 to 456.67 mV) and 1.92 mV at ff_hot; at ss_cold 20 of the 30 samples
still needed the transient operating point after the first iteration.

The same run prints the reset factor at 70 C as 1.131 at tt, 1.157 at
ss_cold and 1.114 at ff_hot, over the plan's 1.125 at two corners. The read
noise meets its limit at every corner (56.35 e- at ss_cold), so the factor
was not worked on further here and stays open.

What sets the spread at ss_cold was probed with 10 samples (``optran 0 0 0``,
same seeds in every variant; baseline 3.49 mV on these seeds). OUT follows
VREF plus the column line's signal-minus-reset difference to 0.16 mV. VREF
spreads by 1.53 mV and the column difference by 3.16 mV, and the latter
correlates with the held VCN (0.91), whose master spreads by 19 mV: a lower
VCN leaves less gain in the CTIA at ss_cold, so less of the 0.5 fC of dark
charge reaches Cfb. The two releases of row 0 differ by only 0.3 mV, the
column line still moves by 1.2 to 2.3 mV in the last 100 ns before SHS falls,
and a run with ``chgtol=1e-16`` gave the same spread, so neither the release
nor the solver's charge error sets it. Attempts on the bias, none kept:

.. list-table::
   :header-rows: 1

   * - Change in ``column_bias``
     - VCN (mean, sigma)
     - VREF sigma
     - Offset sigma, 10 samples
   * - none (baseline)
     - 0.91 V, 19 mV
     - 1.53 mV
     - 3.49 mV
   * - VREF source MPF 16 times the area (L=4 W=2), VCN source L=2 W=4 and
       VCN diode 4 times the area (L=12 W=0.84)
     - 0.86 V, 10.7 mV
     - 1.53 mV (VREF 25 mV lower)
     - 5.39 mV
   * - as above with the VCN diode at L=16 W=0.84
     - 0.89 V, 18.7 mV
     - 1.53 mV
     - 4.34 mV
   * - as above, VCN source 25 % stronger (L=2 W=5)
     - 0.90 V, 20 mV
     - 1.53 mV
     - 3.52 mV
   * - VCN source 25 % stronger (W=2.5)
     - 0.91 V, 19.7 mV
     - 1.53 mV
     - 3.54 mV
   * - VCN source 50 % stronger (W=3)
     - 0.91 V, 20 mV
     - 1.53 mV
     - 3.58 mV
   * - VCN diode L=16 W=0.42
     - 0.92 V, 25.9 mV
     - 1.53 mV
     - 4.15 mV

VCN's spread did not fall with the diode's area as the kit's mismatch model
would suggest, and the VREF spread did not move with its source, so neither
term is yet explained; both are left as they were. Runs: ``signoff sim
build/diag/diag.toml offdiag6 --corner ss_cold --samples 10`` on each variant,
with scratch configurations that are not committed.

CI time
-------

Besides the operating point, three benches ran with their step capped by the
print step. The ``wake`` and ``load_wake`` benches now cap it at 5 ns instead
of 1 ns, about 4.5 times faster (tt at 70 C: settle_ns 837.2 against
837.4 ns, row_ns 4816.8 against 4814.1 ns, with the settling read at the
first point that stays inside the band). The ``power`` bench caps it at
50 ns instead of 5 ns, 5.4 times faster (active power 88.6743 against
88.6729 uW, power-down current 0.41555 against 0.41541 nA, same old deck and
netlist by hand). A 20 ns cap on ``transfer`` at ss_cold was 1.5 times faster
and moved the INL from 0.256 % to 0.223 %, so that bench and ``pixel_gain``
keep their 5 ns. ``make signoff`` now runs the four configurations at once,
each on its share of the cores.

The next CI run (commit 4b5c018, clean clone, empty HOME) took 18 min 16 s,
against 46 min 2 s for commit 84c612a: the column's rows 992 s and its planted
fault 86 s, with the three cells' sign-offs beside them. Two changes went in
between. The ``offset`` bench caps its step at 10 us instead of 1 us, which
cut its iterations by a quarter (7835 to 5911 in ff_hot sample 1) and moved
OUT by 0.01 mV or less (ff_hot sample 1, ss_cold samples 1 and 2). The three
cells' sign-offs run at the lowest priority (``nice -n 19``), so they take the
cores that the column's sign-off leaves idle instead of sharing them while all
of its runs are queued. The ``frame`` bench, which the sign-off queues after
the 90 offset runs, started 9.5 minutes into the column's sign-off and took
about 7 minutes alone. The column's sign-off run alone with ``signoff run -j
4`` (commit 26b1c34) took 27 minutes (1540 s of rows). Which of the
two changes saved the most was not measured apart: a run of 4 offset decks at
once beside 4 other simulations took 25 to 33 s each, against 26 s for one,
so the cores did not slow each other much, and the 22 minutes that the offset
row took in the CI run of commit 84c612a are not explained by these runs.

Reset factor: the release clamp and the RST capacitor
-----------------------------------------------------

The CI run of commit 84c612a gave a reset factor at 70 C of 1.131 at tt and
1.157 at ss_cold, over the plan's 1.125 (1.114 at ff_hot). The factor is
1 + tau_loop/tau_freeze, and tau_freeze is R(M4)·Cfb at the moment it starts
to grow faster than real time. That moment is set by the slope of RST there:
tau_freeze is about n·kT/q over the slope. Reading the ``noise`` bench's own
release waveform at ss_cold showed that the freeze came 1426 ns after RST
fell, only 174 ns before RST_END takes RST to VSS, with RST still sliding at
0.086 mV/ns: the clamp (MRP, 16 times M4 on the V* replica) lets go of RST
slowly, so most of the window is spent reaching the freeze, and the slope
there is the clamp's as well as the slow sink's.

A larger capacitor on RST alone slows the slope but delays the freeze past
RST_END, where the fast third segment cuts it (the bench then reads the
freeze on the RST_END edge and the factor rises). A stronger clamp brings RST
to the freeze sooner but adds its own slope there. The two together were
searched with the ``noise`` bench (``signoff sim signoff/tomlux.toml noise
--corner C``, extracted core, row driver as schematic, each variant on a
working copy of the project; the runs are not committed). "Cut" means that the
freeze fell on the RST_END edge:

.. list-table::
   :header-rows: 1

   * - MRP width (times M4)
     - CRST side (um)
     - ss_cold: factor (freeze after RST falls)
     - tt
     - ff_hot
   * - 8 um (16), as before
     - 13.7
     - 1.157 (1426 ns)
     - 1.131
     - 1.114
   * - 8 um (16)
     - 16.4
     - 1.285
     -
     -
   * - 4 and 2 um (8 and 4)
     - 13.7 or 16.4
     - 1.44 to 2.14
     -
     -
   * - 16 um (32)
     - 13.7 / 16.4
     - 1.166 / 1.150
     -
     -
   * - 32 um (64)
     - 16.4
     - 1.124 (1354 ns)
     - 1.114
     - 1.117
   * - 36 um (72)
     - 16.4
     - 1.127 (1285 ns)
     -
     -
   * - 40 um (80)
     - 17
     - 1.119 (1356 ns)
     -
     - 1.124
   * - **40 um (80), kept**
     - **17.5**
     - **1.111 (1471 ns)**
     - **1.103**
     - **1.112**
   * - 44 um (88)
     - 18
     - 1.105 (1531 ns)
     -
     -
   * - 48 um (96)
     - 16.4 / 17.5 / 19
     - 1.137 / 1.116 / cut
     - - / 1.111 / -
     - - / 1.133 / -
   * - 56 um (112)
     - 19
     - cut (1596 ns)
     -
     - 1.112
   * - 64 um (128)
     - 17.5 / 19
     - 1.127 / 1.102 (1491 ns)
     - - / 1.100
     - 1.185 / 1.132
   * - 80 um (160)
     - 19
     - 1.110 (1311 ns)
     -
     - 1.174
   * - 96 um (192)
     - 17.5 / 19
     - 1.154 / 1.120
     -
     -
   * - 128 um (256)
     - 21
     - 1.102 (1186 ns)
     -
     -

ss_cold wants a strong clamp and a large capacitor, so that RST reaches the
freeze early and then slides slowly; ff_hot, where the clamp and the slow sink
are both strongest, loses tau_freeze as the clamp grows. The kept pair, MRP
40 um (80 times M4) and CRST 17.5 um (about 620 fF), gives 1.103 at tt, 1.111
at ss_cold and 1.112 at ff_hot, with the freeze at ss_cold 1471 ns after RST
falls, 129 ns before RST_END (174 ns before). Its margins are small on both
sides: about 0.013 on the factor, and 129 ns at ss_cold, which the
mismatch of the slow sink (L=16 W=0.42) can move by some tens of
nanoseconds. At 0 C the slow corner is slower still, so the freeze may fall on
RST_END there; the reset noise is then higher than the 70 C estimate assumes,
but kT is 20 % lower. RST_END and S1 stay where they were, so the row time does
not change; RST still reaches VSS before S1 closes (``rst_at_s1_mv`` of 0.003,
0.005 and -0.002 mV at tt, ss_cold and ff_hot). The planted fault of the slow
sink (gate on VDDD) still fails read_noise: 110 e- at ff_hot, factor 7.5. Its
patch was remade against the new schematic.

The CI run of commit 4b5c018 (extraction) reads the same factors, 1.103,
1.111 and 1.112, with tau_freeze of 714, 692 and 629 ns and tau_loop of 73.7,
77.0 and 70.2 ns at tt, ss_cold and ff_hot. Read from that run's release
waveforms, M4 freezes 1334, 1471 and 1034 ns after RST falls, with RST sliding
at 0.058, 0.061 and 0.065 mV/ns there (0.086 mV/ns at ss_cold before). The
read noise falls to 50.9, 55.5 and 47.3 e-; every other row moved by 2 % of
its value or less, the most being INL at ff_hot (1.41 to 1.44 %) and
settling at ff_hot, 70 C (818.7 to 823.7 ns). RST now rises in about 11 ns
(10 to 90 %, tt, row driver alone) instead of 6 ns, well inside its four
cycles.

Offset with the other rows read: the spread is the circuit's
------------------------------------------------------------

The two-frame offset run (all 32 rows read, row 0 taken in the third frame)
missed the 3 mV limit at ff_hot: 11.17 mV on 12 samples at the default
tolerance, then 7.68 mV at ``reltol=1e-4`` with the held nodes started
discharged (first bench attempt). Its OUT drifted 4 to 9 mV from the second
frame to the third, which pointed at the simulator's charge error on the
floating photodiode nodes. The island-charge run (``signoff sim
tests/mismatch/mismatch.toml island_charge --corner ff_hot --samples 0 -j 1``,
extracted pixel) measured that error: 62 swings of the column line move
1.45 e- onto a held-off pixel's island at converged tolerances, 106 e- at
``reltol=1e-4`` with the default ``abstol`` of 1 pA (twice the dark current)
and ``chgtol`` of 10 fC, and 12 e- with ``abstol=1e-15`` and ``chgtol=1e-18``.
The second bench attempt ran samples 1, 3, 6 and 8 of the two-frame bench with
those tolerances (about an hour each, circuit of commit 4ab13e5). The drift
between frames went (1.4 mV or less), but the spread stayed: 11.2 mV on the
four samples against 11.7 mV for the same samples before. The row is missed by
the circuit, in the column line's swing from the signal sample to the reset
sample of row 0 (143 to 170 mV against a tight reset level), and stays in
``signoff/pending``. Both attempts so far changed the bench, not the design;
the bench keeps the tight tolerances. The mechanism is still to be found:
over these four samples the swing rises as the held VBP falls in three of
them, and the plain offset bench, with only row 0 read and the column asleep
between its two reads, spreads by 1.92 mV at the same corner.

The mechanism was then found with probe copies of the two benches (the current
circuit, commit 4b5c018, default current and charge tolerances, 8 samples at
ff_hot, scratch decks not committed): the two-frame bench gave 8.66 mV over
the 8 samples and the plain offset bench 1.45 mV. In the two-frame bench the
column line's swing from row 0's reset level in frame 2 to its signal sample
in frame 3 (140.3 to 167.6 mV) follows the change of the held VBP between
those two moments with a correlation of -0.97, at -23.8 mV of swing for each
mV of VBP; VBP moves by -0.44 to +0.76 mV from one frame to the next. The
residual after that fit is 2.5 mV. In the plain offset bench VBP moves by
only 0.01 to 0.03 mV between the release and the read (one share between
them), and the swing is 162.4 to 162.7 mV in the same samples. The gain comes
from the CTIA itself: VBP sets the load current, the current sets the level of
PD at which M1 balances it, and a change of that level between the release
and the next read reaches the column line multiplied by the noise gain, about
(C_island + Cfb)/Cfb or 45. PD at the read moved by -0.17 to -0.80 mV against
a steady -0.35 mV with only row 0 read (saved waveforms of samples 3 and 8).

VBP moves from frame to frame because the held node is still settling. In the
settle row the master runs at four times its current through MPM and MPM2 in
parallel, and the held VBP is connected to it directly; in every later row the
share samples the master at its own current, through MPM alone. A third probe
(the plain offset bench cut to 12 us, 8 samples at ff_hot, the same seeds)
measured both levels: the held VBP that the settle row leaves differs from the
master at its row current by -8.27 to +2.67 mV. The boost devices are drawn
at the same density as the master's, so their mismatch (MNM2 against MNM,
MPM2 against MPM) is the likely source; that was not run apart. That difference sets the move of the held VBP from frame 2 to frame 3
in the two-frame probe (correlation 0.92, 0.093 of it a frame, as 32 shares of
30 fF into 10 pF give). The held VCN differs from its master's row level by
-17 to +13 mV in the same way. So two frames after reset the column has not
reached its steady state, and a real camera would see this drift in its first
frames, about 10 % of the start error a frame, not only the bench. Fixes to
try next: end the settle row's boost before SETTLE falls, so the held nodes
land on the level that the shares sample (this needs a control in the settle
row that the sequencer does not give yet), and reduce the load current's
dependence on VBP. The row stays pending with this analysis and no design
attempt yet.

Offset with the other rows read: the boost ends before the bypass opens
-----------------------------------------------------------------------

The third attempt on the two-frame offset changed the design, as the analysis
above asked. The sequencer gained a BOOST output, high for the first 40 cycles
of the settle row, and ``column_bias`` now takes the fourfold current of both
masters from BOOST instead of SETTLE. SETTLE still holds the bypass closed to
cycle 80, so for the last 2 us of the settle row the held VBP and VCN follow
their masters at the masters' own current, the current at which every row
samples them. ``tomlux_column``, the playback of the sequencer, the row
controls of the benches and the benches that drive ``column_bias`` alone
carry the new port.

A landing probe showed a second fault at ss_cold. The VCN sample switch
(lvt, body at VSS) and share switch (standard nMOS, body on vcn_s) pass about
1.0 V with 1.71 V on their gates, so the bypass hardly conducts there: the
settle row left the held VCN at 0.932 V against a master of 1.015 V (probe
deck, nominal, schematic bias), and every share then moved it by about
0.5 mV. MSCN now sits in the p-well of MHCN, on vcn_s, and MHCN is lvt. The
held VCN then lands at 0.992 V in the same probe. The rest of the gap is the
master itself: 5 pF on the VCN master at its own 2 uA settles with a time
constant of about 1.8 us at ss_cold, and during BOOST the master sits 65 mV
low because its boost switch MNB3 passes 1 V just as poorly. Both are left as
they are here.

The new ``held_landing`` run (``make mismatch``) measures what the settle row
leaves. After the settle row it reads eight rows back to back and takes the
gap from the landed held node to the level that the shares converge to, from
the drift of the held node over the eight shares and the share fraction of
the MIM sizes. Its rows ask for 0.3 mV or less in every sample. Eight samples
a corner (``signoff sim tests/mismatch/mismatch.toml held_landing --corner
tt,ss_cold,ff_hot --samples 8 -j 2``, extracted core, bias as schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - VBP gap (mV)
     - VCN gap (mV)
   * - tt
     - -5.30 to -4.64
     - -7.36 to -1.40
   * - ss_cold
     - -4.55 to -3.76
     - 26.5 to 53.3
   * - ff_hot
     - 3.45 to 6.98
     - -12.97 to -4.29

The same formula on a probe of the previous circuit (commit 1bf5248, eight
samples at ff_hot, not committed) gave a VBP gap of -4.34 to +9.37 mV and a
VCN gap of -16.6 to +5.5 mV. Ending the boost early took the boost devices'
mismatch out of the VBP gap, whose sigma over the eight samples is 0.25 mV
at tt, 0.30 mV at ss_cold and 1.37 mV at ff_hot, but the gap itself is still
-5 to +7 mV and misses the 0.3 mV rows at every corner. The shares do not converge to the master. They
converge to the master plus the charge that the sample switch leaves on the
30 fF sample capacitor when it opens, plus the charge that the share switch
pumps into the held node each time it closes and opens, and neither reaches
the held node when the bypass opens once. Their sum is negative at tt and
ss_cold and positive at ff_hot. The held VCN has a third term:
it couples to the 32 cascodes' drains, so the level it is held at during a
row's share, with the column line near the reset level, is not the level it
takes in the settle row with the column line near VDDA. Landing within
0.3 mV therefore needs the settle row to land the held nodes through the same
switches in the same state as a row, or switches whose charge cancels, and
the VCN master needs more speed at ss_cold. This is left open.

The two-frame offset run on this circuit (``signoff sim
tests/mismatch/mismatch.toml offset_frame --corner ff_hot --samples 12 -j 6``,
extracted core, bias and row drivers as schematics, about 65 minutes a sample)
gives 4.81 mV against 7.68 mV for the first bench attempt on the same 12
seeds, still over the 3 mV limit. OUT of row 0 moves by 0.0 to 2.0 mV from
the second frame to the third. The mechanism is the one found above, now
with a smaller and one-sided VBP move: the held VBP rises by 0.17 to 0.60 mV
from row 0's release in frame 2 to its read in frame 3, and the column line's
swing follows it at -32 mV a mV (correlation -0.96 over the 12 samples, 1.3 mV
left after the fit). The move is the ff_hot gap of the table above, closed by
about 9 % a frame, so its spread is the gap's 1.4 mV spread at ff_hot. Three
recorded attempts now stand on this row (the two bench attempts above and this
design attempt), its best figure is 4.81 mV, and it stays in
``signoff/pending``. The landing fix that it needs is the one the previous
paragraph describes.

Neither change moved a row of the column sign-off by much in single-corner
runs on the extraction (``signoff sim signoff/tomlux.toml BENCH --corner
CORNER``): read noise 50.94 e- at tt and 55.50 e- at ss_cold (50.9 and 55.5
before), wake settling 842.0 ns at tt and 70 C, frame signal 666.9 mV at tt,
gain 30.2 uV/e- and INL 0.26 % at ss_cold (29.7 and 0.26 before), full scale
865.4 mV at tt. The offset row at ss_cold, whose margin was smallest, reads
2.18 mV on its 30 samples against 2.67 mV in the CI run of commit 4b5c018.
The held VCN now lands closer to its master there, but which of the two
changes moved the offset was not run apart.

The model's loop gain from the static sweep missed at ff_hot
-------------------------------------------------------------

The first cut of the ``model`` bench took every CTIA parameter from block
runs alone: Cfb and Cp by AC, V*, the open-loop gain, the knee and the floor
by a DC sweep of the column line against PD. At ff_hot the model then read
the linear part of the response a few millivolts away from the extracted
column and missed ``model_agreement`` at 1.22 % of full scale. The cause is
the column line's settling. At the signal sample (cycle 20) it is a few
millivolts short of its final level, less so at high signal, and the static
gain cannot show that. The bench now takes the loop gain at the signal
sample from two short reads of the column (0.5 and 2.5 fC), with V* and the
pedestal from the same reads while M4 is on, and the X charge from the dark
read's OUT. The linear part of the response therefore agrees partly by
construction, and the figure that the row judges rests mostly on the
compressed top, which the DC sweep and the DDS runs set alone. With this the
row reads 0.27, 0.26 and 0.86 % at tt, ss_cold and ff_hot (``signoff sim
signoff/tomlux.toml model --corner tt,ss_cold,ff_hot``, model against the
extracted column). The ff_hot figure is the closest to the limit, and comes
from the top of the range, where the model's softplus knee reads up to 7.9 mV
below the column at 6 fC.

The same bench's operating point of a deselected pixel gives a leakage into
PD, besides the photodiode, of 3.1 fA at tt, 2.0 fA at ss_cold and 142 fA at
ff_hot, above the plan's 0.1 pA budget at ff_hot. No row misses because of it
(the offset and full-scale rows hold at ff_hot), and the model carries it as
``LEAKAGE_A``.

SEL and RST glitched in simulation
----------------------------------

The sequencer cleared all of SEL and RST and then set the selected row's bit
with two non-blocking assignments in the same block. The registers were
right, but Icarus let each bit fall and rise again in zero time on every
clock edge, so an ``@(posedge sel[r])`` in a testbench or a model fired every
cycle. Each vector is now decoded in one assignment (a one shifted by the row
number). The recorded vectors of the frame and readout benches did not
change.

The settle row lands the held bias through the row's own switches
-------------------------------------------------------------------

The boost that ended before the bypass opened (the note above) left the held
nodes at the master's level, while the row shares hold them at the master's
level plus the charge that the sample and share switches leave on the 30 fF
sample capacitors, 4 to 7 mV on VBP. The only landing that includes that
charge exactly is one through the same switches in the same state as a row.
With 30 fF shares on 10 pF that takes some 2000 shares after the bypass, and
a first cut with 2048 landing shares (205 us) was dropped before it was
judged: the extracted column simulates at about 20 s per microsecond of them,
70 minutes a sample for the landing bench, and the frame and two-frame
offset benches would have grown by as much.

The filters now share once a frame, in the last row, through sample
capacitors ten times larger (CSBP 0.30 pF, CSCN 0.25 pF). A sample and share
switch of the same size leaves a tenth of the step on them, a share moves a
held node by 2.8 % (VBP) and 4.5 % (VCN) of its gap, and with one share
between a pixel's release and its read the filters' time constants are 34 ms
and 22 ms. The sequencer gained a SHARE output, which ``column_bias`` ANDs
into the share switches. In the last row of each frame SHARE is high from
cycle 87 to 91, one cycle after TX has opened the sample switches, and the
settle row ends its bypass at cycle 80 with 128 landing shares of four
cycles each: TX (sample), one cycle for the column line to settle, and two of
SHARE. Every share, in a row or in the settle row, thus opens and closes on
SHARE alone while WAKE, HOLD and the guard stay still. The settle row now
lasts 612 cycles (30.6 us) instead of 100. The readout bench and the model's
reads play the sequencer without the landing shares, so that their reads
keep their times.

Four failures were met on the way.

* The new port was named SHARE, and the column bias already had an internal
  net called share, the gate of the share switches. SPICE names ignore case,
  so the port drove the NAND's output, and the bypass charged the held VBP to
  49 mV instead of 0.67 V in the first landing probe. The internal net is now
  ``share_gate``.
* The landing bench plays the sequencer through a digital source, which stays
  at its unknown level (half the supply on every control) for the whole run
  whenever ngspice falls back to its transient operating point. That happened
  at ``reltol=1e-5``, and at ss_cold with the 32 extracted pixels in the
  fixture, and such a run reports a column that never woke. The bench runs at
  ``reltol=1e-4``, its fixture carries the pixels' cascode gates as a
  capacitor so that the operating point converges, and it prints no figure
  when the source did not play.
* The guard switch that holds the sample node at the held level in
  power-down (MNXB, MNXC) was enabled from TX and from the share, so it
  closed for about two gate delays at every share, between the sample switch
  opening and the share switch closing, and put the guard node's level (14 mV
  above the held VBP at ff_hot, after a row with the guard open) onto the
  sample capacitor. At ff_hot the rows then held VBP and VCN 2 mV above the
  level of the landing shares (landing probe, two samples). The guard is now
  enabled only while TX and HOLD are both low.
* With the landing shares a cycle of TX and a cycle of HOLD alone, the share
  closed on TX falling in the settle row and opened on HOLD falling with WAKE
  in a row. The rows held VBP 0.2 mV below the landing level at tt and
  ff_hot (probe, two samples a corner). With the shares on SHARE alone the
  VBP gap is -0.10 to -0.03 mV at every corner.

The recorded landing run (``held_landing``, 30 samples a corner, bias as
schematic with the extracted column load, "Mismatch and start-up runs",
note 9) leaves the held VBP within 0.11 mV of the rows' share level at every
corner (-0.09 to -0.03, -0.08 to -0.05 and -0.11 to -0.06 mV at tt, ss_cold
and ff_hot). The held VCN lands within 0.3 mV only at tt (-0.30 to -0.16 mV).
At ff_hot it lands 0.28 to 0.41 mV high, and at ss_cold 0.15 to 5.3 mV low,
where the bypass leaves it 12 to 36 mV below its share level (the VCN master
at its own current, and its sample and share switches passing 1.03 V with
little overdrive) and 128 landing shares do not close that in every sample.
The VCN figure also depends on what stands on the cascode line: in the probe
with the 32 extracted pixels in the fixture instead of their gate
capacitance, the tt and ff_hot gaps came out about 0.6 mV higher. The VCN landing
stays in ``signoff/pending``. A longer bypass at the masters' own current,
or more landing shares, are the next steps; neither was run.

The two-frame offset run on this circuit (``offset_frame``, ff_hot, commit
74186e7) gives 1.53 mV sigma on samples 1 to 6 (432.3 to 435.9 mV), against
4.81 mV on the same seeds before, and within the 3 mV limit. OUT of
row 0 moves by -0.1 to +1.1 mV from the second frame to the third, and the
held VBP by 3 uV between row 0's release in frame 2 and its read in frame 3,
against 0.17 to 0.60 mV before.

Supply rejection between a release and its read
-----------------------------------------------

The ``noise`` bench now drives each supply at AC in its readout state, with
the island and the held nodes on their ties, and prints the column line's
response at 1 kHz referred to the photodiode (``vddd_e_per_mv``,
``vdda_e_per_mv``). On the committed column it reads 2.08, 3.74 and 0.90 e-
per mV of VDDD and 0.50, 0.53 and 0.40 e- per mV of VDDA at tt, ss_cold and
ff_hot (``signoff sim signoff/tomlux.toml noise --corner tt,ss_cold,ff_hot``,
70 C, extracted core), the figures that the design review estimated. Both
miss the 0.5 e- per mV that the plan asks for, VDDA only just.

A SEL rail was tried outside the committed design: SEL's pull-up in every
row driver from a rail made by 2 uA, mirrored from the VBP master, into two
stacked nMOS diodes, with 1 pF on the rail, and a cascode on the mirror that
sets VCP. The cascode took the VDDA figure to 0.03 to 0.07 e- per mV. The
VDDD figure rose instead, to 5.1 to 8.5 e- per mV in the column sign-off's
noise bench, while a mismatch run of the same bench on the same circuit
printed under 0.001 e- per mV. That disagreement was not traced, so neither
change was taken, and both figures stay in ``signoff/pending``. The
datasheet quotes the committed column's figures.

The release replica's mismatch
------------------------------

The ``noise`` bench now also prints ``freeze_ns``, the time from RST starting
to fall to the freeze of the reset noise, and ``freeze_before_end``, 1 when
that falls before RST_END cuts the release 1.6 us after RST_IN falls. On the
committed column the freeze falls 1333, 1468 and 1033 ns after RST starts to
fall at tt, ss_cold and ff_hot (70 C), and before RST_END at every corner.
At ss_cold and 0 C (one run without mismatch, ``signoff sim
signoff/tomlux.toml noise --corner ss_cold --at temp=0``) it falls 1141 ns
after RST starts to fall, also before RST_END, with a reset factor of 1.069.

In the probe circuit of the note above, twelve mismatch samples at ss_cold
and 70 C gave a freeze spread of 186 ns sigma with MNBR as six W=0.42 um units
and its current source six times as wide (7.8 uA), against 339 ns with one
unit (nine samples). The read noise stayed at 55.3 to 56.9 e-. Six units are
far from the 50 ns sigma that the plan asks for, and the area that the
square-root law asks for would cost more current than the power limit
leaves, so the replica was left as it was. The freeze spread stays in
``signoff/pending``. The 30-sample noise runs at ss_cold at 70 C and 0 C were
not made on the committed column.

The power bench measured a pixel that was never released
---------------------------------------------------------

The ``power`` bench measured the first read of row 0 after the settle row.
That pixel had never been released, so its photodiode sat below V*, M1 was
off, and the column line stayed at VDDA from TX's rise until RST at cycle 22.
For that part of the row the shared load carried no current, and the bench
gave 88.9 uW at tt, less than any read in a frame draws. The bench now resets
and releases row 0 in a first row and measures the second row, 100 us later,
with the power-down window moved by the same 100 us. At tt the measured row
reads 104.9 uW and the first row, the old case, 88.9 uW (``signoff sim
signoff/tomlux.toml power --corner tt``, extracted core with the row drivers
and column bias as schematics), within the 120 uW limit.

The build's own Python environment
----------------------------------

``.ci/run`` installed numpy, scipy and pytest with ``python3 -m pip`` into the
Python on PATH, which a Python marked as externally managed refuses. The
Makefile now makes a virtual environment in ``build/venv``, installs the
packages into it, and puts its ``bin`` first on the PATH of everything it
starts, so the sign-off's measurement scripts run in it too. ``.ci/run``
installs ``python3-venv`` and ``python3-yaml`` (for the flow scripts' own
Python) with apt and calls ``make venv`` before ``make check``.
