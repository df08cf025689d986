# Tomlux

Tomlux is a low-light pixel column readout IP for a SKY130 fluorescence-imaging
sensor. One column holds 32 pixels, each with the nMOS half of a split
capacitive transimpedance amplifier (CTIA) and its feedback capacitor. The pMOS
cascode load that completes the amplifier is shared at the foot of the column,
with a column bias that powers down between rows, a delta difference sampling
(DDS) stage and one row driver per row. A SystemVerilog sequencer runs each row
from the 20 MHz clock.

```
 CLK, RST_N --> sequencer.sv --> WAKE TX SHS SHR HOLD, SEL_IN[31:0] RST_IN[31:0]

 SEL_IN[r], RST_IN[r] --> row_driver[r] --> SEL[r], RST[r]
                                               |
 PD[r] (photodiode) ---------------------> pixel[r] (x32) ---- COL ----+---- column_load (TX)
                                                                      |
 IBIAS --> column_bias --> VBP VCP VCN VBD VCD VBR VREF               +---- dds ----> OUT (500 fF)
```

The design, its ports and its figures over corners are in the datasheet
(`doc/datasheet.rst`). The design review table is `doc/design_review.rst`, and
each design failure met so far, with its cause and fix, is in
`doc/design_notes.rst`.

## Results

Every figure below comes from a simulation of the schematic netlists (no block
is drawn yet) in the sign-off run `signoff run signoff/tomlux.toml`, as made by
`make check` on the commit that last changed this table. The worst corner is
given, and the datasheet lists every corner.

| Figure | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| conversion_gain | at least 15 uV/e- | 24.7 uV/e- | ss_cold | met |
| integral_nonlinearity | at most 2 % | 1.61 % | ff_hot | met |
| read_noise | at most 60 e- rms | 121.7 e- rms | ss_cold temp=70 | missed, pending |
| dds_offset_sigma | at most 3 mV | 2.35 mV | tt, sigma of 30 samples | met |
| wake_settling | at most 1000 ns | 847.2 ns | ss_cold temp=0 | met |
| row_time | at most 5000 ns | 4809 ns | ss_cold temp=70 | met |
| active_power | at most 120 uW | 71.0 uW | tt | met |
| powerdown_current | at most 100 nA | 0.358 nA | ff_hot | met |
| ctia_phase_margin | at least 60 deg | 99.4 deg | ss_cold | met |
| dds_phase_margin | at least 60 deg | 73.9 deg | ss_cold | met |
| frame_signal | at least 281 mV | 557.2 mV | tt | met |
| full_scale_signal | at least 562 mV | 762.7 mV | ss_cold | met |
| read_noise_stretch | at most 45 (stretch) e- rms | 121.7 e- rms | ss_cold temp=70 | missed, stretch only |
| model_agreement | as locked | not measured | | not built yet, pending |
| sequencer_bench | as locked | not measured | | not built yet, pending |
| sequencer_reset | as locked | not measured | | not built yet, pending |
| sequencer_routing | as locked | not measured | | not built yet, pending |
| sequencer_setup_slack | as locked | not measured | | not built yet, pending |
| sequencer_hold_slack | as locked | not measured | | not built yet, pending |

The read-noise figure is an estimate: the `.noise` spectrum of the chain,
weighted by its two samples 1 ms apart, plus the reset noise of the two
releases and the kT/C of the hold switches added analytically. ngspice's
devices are silent in transient and it has no periodic noise analysis, so no
transient noise run stands behind it.

## Setting up and running

You need the tools that the build calls: `xschem`, `ngspice` (with XSPICE),
Icarus Verilog (`iverilog`, `vvp`), GNU make, Python 3 with numpy, scipy and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command
that this project is judged by. Only a run whose last line reads SIGNOFF PASS
is signed off. While rows of the specification stand in `signoff/pending`, the
run ends SIGNOFF OPEN.

```
make frame     # netlist the cells, build the sequencer, read two frames at tt
make check     # the tests of the measurement scripts, then the whole sign-off
```

`make BENCH CORNER=ss_cold` runs one bench at one corner (`transfer`, `noise`,
`offset`, `wake`, `power`, `loop`, `frame`, `readout`). `.ci/run` installs what
the build needs and runs `make check`.

The whole sign-off run (`make check`) took 16 min 26 s of wall time and 105 min
of CPU time on 8 cores, of which the `frame` bench took 3 min 52 s. Run alone
with nothing else on the machine, `make frame` takes about 5 minutes.

## Layout

| folder | contents |
|---|---|
| `xschem/` | the leaf cells, netlisted by the Makefile into `build/xschem/` |
| `spice/` | `tomlux_column.spice`, the column above the leaf cells |
| `rtl/` | `sequencer.sv` |
| `bench/` | one ngspice deck a bench, the shared column fixture and row controls, and the sequencer playback |
| `scripts/` | the measurements that turn a bench's output into figures, and the datasheet plots |
| `tests/` | tests of the measurement scripts |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design notes and plots |
