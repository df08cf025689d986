# Tomlux

Tomlux is a low-light pixel column readout IP for a SKY130 fluorescence-imaging
sensor. One column holds 32 pixels, each with the nMOS half of a split
capacitive transimpedance amplifier (CTIA) and its feedback capacitor. The pMOS
cascode load that completes the amplifier is shared at the foot of the column,
with a column bias that powers down between rows, a delta difference sampling
(DDS) stage and one row driver per row. A SystemVerilog sequencer runs each row
from the 20 MHz clock.

```
 CLK, RST_N --> sequencer.sv --> WAKE SETTLE BOOST TX SHS SHR HOLD RST_END, SEL_IN[31:0] RST_IN[31:0]

 SEL_IN[r], RST_IN[r], RST_END --> row_driver[r] --> SEL[r], RST[r]
                                               |
 PD[r] (photodiode) ---------------------> pixel[r] (x32) ---- COL ----+---- column_load (TX)
                                                                      |
                                                                      +---- dds ----> OUT (500 fF)

 IBIAS, TX, SETTLE, BOOST --> column_bias --> VBP VCP VCN VBD VCD VBR VREF
```

The design, its ports and its figures over corners are in the datasheet
(`doc/datasheet.rst`). The design review table is `doc/design_review.rst`, and
each design failure met so far, with its cause and fix, is in
`doc/design_notes.rst`.

## Results

The pixel, the column load and the DDS stage are drawn in Magic
(`layout/*.tcl`) and every bench of the column simulates their extraction;
the row drivers and the column bias are schematics. The figures below come
from `signoff run signoff/tomlux.toml` on the extraction, in the `.ci/run` of
commit 2188b8a in a clean clone, which ended in SIGNOFF PASS, before the bias filters moved to one share a frame. The `.ci/run` of commit 6ed2838, after that change, also ended in SIGNOFF PASS for all four configurations; its figures were not copied into this table. The active_power and
powerdown_current rows come from the `.ci/run` of commit 622ec91 in a clean
clone, which ended in SIGNOFF PASS. Its `power` bench releases row 0 in a first
row and measures the second, so that the measured read, like every read in a
frame, is of a released pixel. The worst corner is given. The sign-off's own
table calls these figures "on the schematic", because the row drivers and the
column bias are still schematics.

| Figure | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| conversion_gain | at least 15 uV/e- | 30.2 uV/e- | ss_cold | met |
| integral_nonlinearity | at most 2 % | 1.41 % | ff_hot | met |
| read_noise (estimate) | at most 60 e- rms | 55.5 e- rms | ss_cold temp=70 | met |
| dds_offset_sigma | at most 3 mV | 2.20 mV | ff_hot, sigma of 30 samples | met |
| wake_settling | at most 1000 ns | 856.3 ns | ss_cold temp=70 | met |
| row_time | at most 5000 ns | 4819.5 ns | ss_cold | met |
| active_power | at most 120 uW | 104.9 uW | tt, commit 622ec91 | met |
| powerdown_current | at most 100 nA | 2.11 nA | ff_hot, commit 622ec91 | met |
| ctia_phase_margin | at least 60 deg | 94.3 deg | ff_hot | met |
| dds_phase_margin | at least 60 deg | 73.5 deg | ss_cold | met |
| frame_signal | at least 281 mV | 666.9 mV | tt | met |
| full_scale_signal | at least 562 mV | 757.5 mV | ss_cold | met |
| read_noise_stretch | at most 45 (stretch) e- rms | 55.5 e- rms | ss_cold temp=70 | missed, stretch only |
| model_agreement | at most 1 % of full scale | 0.86 % | ff_hot, model against extraction | met |
| sequencer_bench | 0 failures | 0 | RTL with the model | met |
| sequencer_reset | 0 unknown outputs | 0 | RTL | met |
| sequencer_routing | 0 violations | 0 | OpenROAD flow | met |
| sequencer_setup_slack | at least 0 ns | 37.65 ns | slow corner, 5 % derate | met |
| sequencer_hold_slack | at least 0 ns | 0.11 ns | fast corner, 5 % derate | met |

The offset row reads 2.16, 2.18 and 2.20 mV at tt, ss_cold and ff_hot. Its
bench starts from a power-down operating point that ngspice finds only by its
transient fallback in some samples, which moved the ss_cold figure by about
0.6 mV in earlier runs (design notes, "The offset bench spent most of its
time failing to find an operating point").

One offset case runs outside the sign-off: with the other 31 rows read
during the integration, row 0's dark level in the third frame after reset
spreads by 1.53 mV at ff_hot on the first 6 of its 12 seeds (commit 74186e7,
extraction), against 4.81 mV before the bias filters moved to one share a
frame with landing shares in the settle row. Its last six seeds were stopped
before they finished. The landing run leaves the held VBP within 0.11 mV of
the level that the row shares hold it at, at every corner, but not the held
VCN at ss_cold and ff_hot ("Mismatch and start-up runs", note 9).

The column's supply sensitivity between a release and its read, which the
`noise` bench prints, misses the 0.5 e- per mV that the design aims at:
up to 3.74 e- per mV of VDDD and 0.53 e- per mV of VDDA at ss_cold. These
items and the release replica's spread stand in `signoff/pending`.

The read-noise figure is an estimate: the `.noise` spectrum of the chain,
weighted by its two samples 1 ms apart, plus the reset noise of the two
releases, the kT/C of the hold switches and of the bias filters' shares added
analytically. ngspice's devices are silent in transient and it has no periodic
noise analysis, so no transient noise run stands behind it. At the worst
corner it is made of reset 48.0 e- (reset factor 1.111), chain white 22.9 e-,
chain flicker 14.0 e-, filters 6.1 e- and hold 4.2 e- (the CI run above,
extraction).
The reset factor at 70 C is 1.103 at tt, 1.111 at ss_cold and 1.112 at
ff_hot (the same run), within the plan's 1.125 at every corner with little to spare (design
notes, "Reset factor: the release clamp and the RST capacitor").

Each drawn cell also has a configuration of its own (`signoff/pixel.toml`,
`signoff/column_load.toml`, `signoff/dds.toml`) that checks DRC, LVS and one
row on that cell's extraction. All three end in SIGNOFF PASS. The crossings of
the corners and the mismatch and start-up runs are recorded outside CI, in
"Corner crossings" and "Mismatch and start-up runs" under `doc/`.

## Setting up and running

You need the tools that the build calls: `xschem`, `ngspice` (with XSPICE),
Magic and KLayout with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog
(`iverilog`, `vvp`), Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (`/opt/orfs/flow` when unset), GNU make, Python 3 with its
`venv` module (`python3-venv` on Debian), and
`signoff`, the sign-off command that this project is judged by. Only a run
whose last line reads SIGNOFF PASS is signed off. A row of the specification
that stood in `signoff/pending` would end the column's run in SIGNOFF OPEN.
None does now. The one entry left there is the two-frame offset case that
the sign-off does not run.

```
make frame     # netlist the cells, draw the core, record the sequencer, read three frames at tt
make check     # the tests of the measurement scripts, then every sign-off configuration
```

The build makes its own virtual environment in `build/venv` and installs
numpy, scipy and pytest into it from PyPI, because pip refuses to install into
a system Python marked as externally managed, as Debian's is. The Makefile
puts `build/venv/bin` first on the PATH of everything it starts, so the
sign-off's measurement scripts run in it too. If you call `signoff` yourself,
run `make venv` and put `build/venv/bin` first on your PATH.

`make BENCH CORNER=ss_cold` runs one bench of the column at one corner
(`transfer`, `noise`, `offset`, `wake`, `power`, `loop`, `frame`, `readout`,
`model`). `make sequencer-bench` runs the sequencer's testbench and reset
test, and `make sequencer-flow` places and routes it. `make crossings`,
`make mismatch` and `make model-records` run the records kept outside CI,
`make datasheet-plots` redraws the datasheet's curves from a sign-off run
(it needs matplotlib, which `build/venv/bin/python3 -m pip install matplotlib`
adds), and `make layout-pictures` redraws the PNGs of the drawn cells. `.ci/run` installs
what the build needs and runs `make check`, which signs off the four
configurations at once, the three cells' at the lowest priority. Its run in
a clean clone of commit 6ed2838 (empty HOME, `CI=true`, only the system Python and the tools on PATH) took 23 min 32 s of
wall time on 8 cores, within the 30 minutes that CI aims at. The column's
sign-off set it: its rows took 1162 s and its three planted faults 212 s.
Within the rows, the `model` bench takes about 6 minutes of one core at each
corner, the sequencer's `flow` about 2 minutes on two cores and its `logic`
bench about 10 s. The runs before the model and the sequencer's benches took
15 min 32 s to 18 min 38 s. The sign-off runs its rows in the
specification's order, so the `frame` bench starts after the offset row's 90
runs of 1 ms; it takes about 7 minutes alone.

## Layout

| folder | contents |
|---|---|
| `xschem/` | the leaf cells, netlisted by the Makefile into `build/xschem/` |
| `spice/` | `tomlux_column.spice`, the column above the leaf cells, and the wire-load files |
| `layout/` | one Magic Tcl script for each drawn cell, run by the Makefile into `build/layout/` |
| `make/` | the targets of the runs recorded outside CI |
| `rtl/` | `sequencer.sv` |
| `model/` | the column's real-number model and the testbenches of its long records |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `bench/` | one ngspice deck a bench, the shared column fixture and row controls, and the sequencer playback |
| `scripts/` | the measurements that turn a bench's output into figures, and the datasheet plots |
| `tests/` | tests of the measurement scripts, the sequencer's testbench and reset test (`tests/logic/`), the planted faults and test inputs (`tests/cases/`), and the runs recorded outside CI |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
