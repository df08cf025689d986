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

RESULTS_TABLE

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

RUN_TIMES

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
