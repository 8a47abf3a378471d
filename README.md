# sitcrl

sitcrl is a 16-word by 16-bit SRAM hard macro with a per-bit write mask on IHP SG13G2, for an
automotive sensor-interface chip. It runs from 1.08 to 1.32 V and -40 to 125 C on sg13_lv MOS
only. Each bit is a ratio-less 12T cell that holds its bit in an inverter and a tri-state
inverter, is written through a transmission gate while its loop is open, and is read through a
tri-state inverter onto a static read bit line. A masked column rewrites its cell with the
cell's own value through a static column retention loop. No write has a device overpower
another, because the write word lines open the cell's loop first. A read does drive the read
bit line against the column's weak keeper, whose current is at most 0.095 of the cell's read
current over the swing to the sense trip (keeper bench on the schematic cell and periphery, fs
at -40 C, the worst of sf and fs at both ends of the temperature range; the limit is 0.25). A header gates the periphery rail in
standby while isolation clamps on the array rail hold every word line off.

Only `signoff` decides whether the macro is signed off: it is a tool that this project needs
(installed on the build machine, see `signoff help`), and only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has met every row except those listed
in `signoff/pending`.

```
             VDD ────────────────┬───────────────────────────────┬──────────┐
                                 │                               │          │
  CLK RST_N PD ──► sitcrl_seq ── HDR_N ──► sitcrl_header ── VDDP  │          │
                    │  CLAMP, CLAMP_N, READY_N, READY            │          │
                    ▼                                             ▼          ▼
  A RDE LBE WRE ──► sitcrl_ctrl ──► sitcrl_rowdec ──► 16 x sitcrl_wldrv (VDDP)
        (VDDP)        │ LBEG                               │ RE WE (and complements)
                      │                                     ▼
  D M ──► 16 x sitcrl_ctrl_col (VDDP strap, decoupling)   16 x sitcrl_wlclamp (VDD)
                      │ DB MB LBEG READY_N                  │ WWL WWLB RWL RWLB
                      ▼                                     ▼
                 16 x sitcrl_col: 16 x sitcrl_cell on WBL, RBL + sitcrl_colper ──► Q[15:0]
```

## Results

These figures come from the latest whole `signoff run` of every configuration in `signoff/`,
made by `.ci/run` in a clean clone with an empty HOME, which ended SIGNOFF PASS for sitcrl,
sitcrl_col and sitcrl_periphery. Every whole-macro run simulates every drawn leaf as extracted
(the column, row slice, decoder, header and column control strip by Magic, and the sequencer's
routed block), with their wiring capacitance, and estimates the wires between the leaves. The decode run integrates with trap, every other whole-macro run with
gear (design notes, Decode stopped with the extracted row slice). The model's figures come from
the real-number model with parameters fitted at the same corner. "Worst" is the worst corner or
sample.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| masked checkerboard, bit errors | 0 | 0 | all five corners | pattern |
| active power in the 50 MHz pattern | 300 uW at typical | 117.2 uW | typical | pattern |
| loop-back settle, LBE 50% to WBL 90% | 2.0 ns | 1.23 ns | slow | pattern |
| VDDP droop while active, at column 15's write driver | 0.05 x VDD | 0.036 x VDD | fast | pattern |
| read access, RWL 50% to Q 50% | 5 ns at slow | 2.91 ns | slow, -40 C | access |
| column read access, column bench | 5 ns at slow | 2.75 ns | slow, 125 C | col_access |
| masked-column retention, flips in 20 mismatch samples | 0 | 0 | slow, -40 C | crl_mc |
| masked cell's loop fully open, shortest | at least 3.0 ns | 6.12 ns | slow, sample 11 | crl_mc |
| the same on the crossing runs | at least 3.0 ns | 6.15 ns | slow, 125 C | crl_mc |
| keeper current over the cell's read current | 0.25 | 0.095 | fs, -40 C | keeper, schematic |
| standby current, all bits held at X = 1 | 1.5 uA at fast, 27 C | 0.245 uA | fast, 27 C | standby |
| standby current, stretch | 20 uA at fast, 125 C | 5.58 uA | fast, 125 C | standby |
| power-down release to READY | 100 ns at slow | 61.2 ns | slow, -40 C | wake |
| bits changed by power-down and wake-up | 0 | 0 | all five corners | wake |
| first read after READY, bit errors | 0 | 0 | all five corners | wake |
| word-line excursion through power-down and wake-up | 0.1 x VDD | 0.0076 x VDD | sf | wake |
| bits lost with VDD at 0.8 V in standby, stretch | 0 | 0 | slow, -40 C | retention |
| unique words and lone mask bits, bit errors | 0 | 0 | typical | decode |
| word lines open outside the addressed row | 0 | 0 | typical | decode |
| model read access against the extracted column | 15% at typical | 2.0% | typical | model_access |
| the same at slow and fast | 15% | 7.9% | slow | model_access |
| keeper over read current in the model's fit | 0.25 | 0.054 | typical | model_access, extracted column |
| sequencer bench and reset test, failed checks | 0 | 0 | Icarus | seq_bench |
| sequencer setup slack, routed, 5% derate, 50 MHz | at least 0 | 14.37 ns | slow | seq_flow |
| sequencer hold slack, routed, 5% derate | at least 0 | 0.171 ns | fast | seq_flow |
| sequencer detailed-route violations | 0 | 0 | | seq_flow |

The VDDP droop row reads column 15's write driver, the farthest from the header: the header's
output less 18.11 ohm of strap, tile riser and rail times the column's recorded current. The
header's own bench holds that path as resistors with the decoupling spread in the 16 control
tiles, and reads 0.046 x VDD at column 15 at fast; in the whole-macro runs resistor elements
stopped ngspice (design notes, VDDP rail resistance out of every run), and `signoff/pending`
holds R26 as partly built.

That run took 85.4 minutes on 8 cores, the install, the sequencer's flow and the build
included, and spent 507.4 CPU minutes in ngspice over the three configurations (7 of them
outside sitcrl), with pattern at typical taking 41.7: 255.5 scaled to a pattern at typical of
21 minutes. That is over the 180 CPU minutes within which a 2-core machine would finish CI in
its 120 minutes, so the CPU budget stays open in `signoff/pending` as cpu_budget, with the cuts
that were tried (design notes, Simulation cost).

## Set-up

Run the masked checkerboard pattern at the typical corner:

    make pattern CORNER=typical

Run the tests, then the whole sign-off of every configuration in `signoff/`:

    make check

`make check` is the test command that CI runs. Both commands first run `make setup`, which
installs the Python packages of `requirements.txt` (numpy, pytest, matplotlib and the KLayout
module) with pip. They also need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic,
netgen, Yosys with `read_slang`, OpenROAD with the stock flow under `$FLOW_HOME`, and `signoff`.
`.ci/run` installs make and pip with apt, checks that the other tools are present, and runs
`make check` from a clean build. `make all` takes the sequencer through the stock flow once (about
95 s), and `make seq-flow` prints the timing of the routed block.

## Power-up

Hold RST_N low while VDD rises. If it is high, the sequencer's registers come up in any code,
but none of them releases the word-line clamps or raises READY while the header is off: the
clamps and READY decode both registers, and the first clock edge with PD low turns the header on
and counts the full settle before READY rises (seq_bench, every register code without reset; the
transistor run `make seq-powerup`, in the design notes). A code that comes up with the header on
lets VDDP ramp at once; a reset or a power-down and wake-up brings the macro back into its
sequence. The datasheet gives the rule with the wake-up sequence.

## Datasheet

`doc/datasheet.md` is written for an integrator. It gives the pins and what Q shows between
reads and after wake-up, the mask and its loop-back window, the cycle's phases and the read
access, the power modes with their currents, the wake-up sequence, the area and the plots.
`make plots` redraws its plots: a masked and an unmasked write of one column at slow, a
power-down and wake-up at typical, and the model's access and standby current over temperature.

## The drawn column

`layout/sitcrl_col.tcl` draws the column in Magic from the kit's layers: 16 cells mirrored
about their shared VDD and VSS rails, so every word sees the same bit-line load, with the column
periphery below them. Word lines run across the cell on Metal3, WBL and RBL run down the column
on Metal2, and VDD and VSS are Metal1 rails joined by Metal4 straps. `make layout` writes
`build/layout/sitcrl_col.gds`, and `make picture` draws the picture below from it.

| item | size |
|---|---|
| cell, drawn boundary | 4.525 um x 2.82 um = 12.76 um2 |
| column, 16 cells and the periphery | 4.525 um x 60.29 um = 272.8 um2 |
| column, bounding box with the n-well overhang (`sitcrl_col.area_um2`) | 299.9 um2 |

The cell is wider than the 12 um2 planned, because the P rows sit 0.335 um inside the column
edges so that the pSD of two abutted columns keeps its 0.31 um space.

![sitcrl_col layout, periphery at the right](layout/sitcrl_col.png)

## The drawn periphery

Every leaf of the macro is drawn now: the row slice, the row decoder, the header and the column
control strip each by a short Magic Tcl script of its own, and the sequencer by the stock
OpenROAD flow on a floorplan of its own. Each is judged alone by `signoff/sitcrl_periphery.toml`
(DRC, LVS, extraction, the project's own check of two kit rules on each Magic-drawn leaf, and
one row on each block alone), and every
whole-macro run of `signoff/sitcrl.toml` simulates each as extracted, beside the extracted
column. The leaves are not yet assembled into one drawn macro with its abstract.

| block | drawn by | drawn size | signoff area figure | row on the block alone, extracted |
|---|---|---|---|---|
| sitcrl_wldrv, word-line driver, one a row | `layout/sitcrl_wldrv.tcl` | 12.5 um x 2.82 um = 35.3 um2 | 44.25 um2 | |
| sitcrl_wlclamp, clamp, one a row | `layout/sitcrl_wlclamp.tcl` | 12.5 um x 2.82 um = 35.3 um2 | 44.25 um2 | WWL and WWLB skew at the far column, slow: 42.2 ps (limit 50 ps), row_slice |
| sitcrl_rowdec, row decoder | `layout/sitcrl_rowdec.tcl` | word rows 11.96 um x 45.12 um, predecoders 17.9 um x 17.2 um | 1,120.5 um2 | address to the slowest select, slow: 0.577 ns (limit 0.6 ns), rowdec |
| sitcrl_header | `layout/sitcrl_header.tcl` | 11.43 um x 12.73 um = 145.5 um2 | 145.5 um2 | VDDP droop under 16 write edges, fast: 0.037 x VDD at the header, 0.046 x VDD at column 15 (limit 0.05 each), header |
| sitcrl_ctrl_col, control tile, one a column | `layout/sitcrl_ctrl_col.tcl` | 4.525 um x 9.3 um = 42.1 um2 | 53.4 um2 | |
| sitcrl_ctrl, control end cell | `layout/sitcrl_ctrl.tcl` | 47.64 um x 9.3 um = 443.1 um2 | 445.0 um2 | LBE to LBEG at the far tile, slow: 0.326 ns at -40 C, 0.330 ns at 125 C (limit 0.4 ns), ctrl |
| sitcrl_seq, sequencer | `flow/seq_flow.sh` (stock flow) | 27.84 um x 20.58 um = 572.95 um2 | 572.95 um2 | CLK to READY at the release edge, slow: 1.37 ns (limit 16 ns), seq |

The row slice is 25.0 um wide, its budget, and 16 rows of it take 1,128 um2. The column control
tiles carry the VDDP decoupling, about 190 fF each under its column, so the write drivers'
edges are fed nearby; the header keeps none and is 146 um2 against its 250 um2 budget, with an
80 um switch for the droop at the farthest column. The strip (16 tiles and the end cell) takes
1,116 um2 against the 700 um2 that the plan gave it, and the decoder 848 um2 in its two parts.
The sequencer is the flow's routed block: its own core with about 1 um of margin, no ring,
Metal1 followpins joined to vertical Metal4 straps that are its VDD and VSS pins, signal
routing on Metal2 and Metal3, and fill cells without devices. Its final netlist, converted to
SPICE over the kit's cells, is the one netlist that seq_bench, every whole-macro run and its
LVS use. The signoff area figure includes rails, ties and n-well that overhang the drawn edges.

The leaves' pitch boxes add up to 8,203 um2 against the plan's 8,500 um2 for the macro.
`layout/plot_floorplan.py` places them side by side as the floorplan sets them, with nothing
drawn between them, and draws the picture below: their bounding box is 137.4 um by 70.0 um
(9,612 um2), and the decoder's predecoder rows overlap the control strip's end cell by 2.03 um,
which the macro's assembly must resolve. The figures in the table come from `signoff run
signoff/sitcrl_periphery.toml` in the clean-clone CI run of Results.

![the drawn leaves as the floorplan places them](layout/sitcrl_floorplan.png)

## Real-number model

`model/sitcrl.sv` is a real-number SystemVerilog model of the macro with its pins, for Icarus.
It writes, masks, reads, powers down and wakes as the macro does, with the sequencer's state
table, and adds these ports:

| port | direction | function |
|---|---|---|
| VDD | real input | supply in V, which must equal the fitted one |
| TEMP_C | real input | junction temperature in C, -40 to 125 |
| T_ACCESS_NS | real output | read access, RWL 50% to Q 50%, the slower polarity |
| T_WL_NS | real output | word-line delay, select to RWL 50%, reported beside the access and not in it |
| I_LEAK_UA | real output | leakage in the present power mode with the stored data |
| I_ACTIVE_UA, I_ISOLATED_UA, I_STANDBY_UA | real output | leakage in each power mode with the stored data |

Each read moves RBL from its last level to the trip of the sense inverter and then through the
sense stage and the Q gate:

    t_access = C_rbl x |V_trip - V_start| / I_net + C_miller x VDD / 2 / I_trip + t_sense + t_out
    I_net = |V_trip - V_start| / integral dV / (I_read(V) - I_keep(V)), over the swing

C_rbl comes from an AC run of the extracted column, V_trip from the sense inverter's DC transfer
curve, I_net and I_trip (the net current at the trip) from a DC sweep of RBL, C_miller (SO onto
RBL, mostly the keeper's gates) from an AC run with the signal on SO, and t_sense and t_out from
a run of the sense stage alone: every word line closed and RBL driven by a source along the
model's own trajectory, into the keeper and the real SO and Q loads. The model is therefore
fitted apart from the column read that it is compared with. Leakage, with CLK stopped low,
is the sum of the cells by stored bit, 16 column peripheries, 16 word-line drivers, 16 clamps,
the header, the sequencer, the pin buffers and the decoder, each from a DC sweep of temperature
in each power mode (active, isolated and standby). Dynamic power is not modelled.

The bench `model_access` fits these figures at its corner, at -40, 27 and 125 C (leakage every
15 C), writes the parameter file, runs the model's testbench in Icarus and reads the extracted
column. Between fitted temperatures a current follows I(T) = I(T0) x (I(T1) / I(T0)) ^ ((T -
T0) / (T1 - T0)) and the other figures run linearly. Its figures, from `make model-params` on
this machine (signoff sim of model_access at each corner on the extracted leaves; its three
parameter files are the same, byte for byte, as those fitted in the clean-clone run of
Results), are:

| figure | typical | slow | fast |
|---|---|---|---|
| model access, ns | 1.461 | 2.533 | 1.029 |
| extracted column access, ns | 1.490 | 2.750 | 1.013 |
| error, slower polarity (limit 15%) | 2.0% | 7.9% | 1.6% |
| error, faster polarity | 1.3% | 6.5% | 0.5% |
| keeper current over read current (limit 0.25) | 0.054 | 0.100 | 0.030 |
| model against column at 76 C, between fitted points | 1.8% | 5.2% | 0.8% |
| model active leakage, testbench data, corner temperature, uA | 0.122 | 0.0134 | 8.67 |
| model isolated leakage, testbench data, corner temperature, uA | 0.120 | 0.0134 | 7.92 |
| model standby leakage, testbench data, corner temperature, uA | 0.0188 | 0.0035 | 5.37 |
| leakage law against the swept standby total, worst | 1.5% | 2.2% | 1.1% |

The corner temperatures are 27 C at typical, -40 C at slow and 125 C at fast. With the
testbench's data, the model's fast standby current is 0.170 uA at 27 C and 5.37 uA at 125 C
(`make model-sim CORNER=fast` and the testbench at 27 C), 31% and 3.6% below the standby bench
with X = 1 in every cell (0.2455 and 5.58 uA in the clean-clone run of Results, every leaf
extracted). At 27 C the bench's window still holds the slow discharge of the
gated periphery; the design notes (Model's standby current left out the sequencer and half the
macro) give the run that settles to 0.152 uA, made before the header and row slice were drawn.

`model/params/typical.txt`, `slow.txt` and `fast.txt` are generated by `make model-params` and
committed with their generator. To run the model's self-checking testbench on them, or to
write access and the leakage of the three power modes over temperature for the datasheet:

    make model-sim CORNER=slow
    make model-sweep CORNER=fast

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | schematics of the blocks, and the gate symbols of the decoder and the control strip |
| `spice/` | `sitcrl_col.spice` (the column, hand-written) and `sitcrl.spice` (the top level, typed out by `generate_top.py`) |
| `layout/` | the Magic script of each drawn leaf, the own check of two kit rules, and the layout pictures with their generators |
| `rtl/`, `syn/` | the sequencer in SystemVerilog, and the converter of the flow's final netlist to SPICE over the kit's cells |
| `flow/` | the sequencer's script through the stock OpenROAD flow, its configuration, floorplan, power grid, pin places, constraints and timing script |
| `benches/` | plain ngspice decks of every bench; `generate_decks.py` and `generate_column_decks.py` type out the whole-macro and column ones |
| `sitcrl_sim/` | stimulus writer, waveform reader, measurements, each bench's figures, the model's fit and comparison bench, the sequencer flow's figures, and the CPU-time sum of a sign-off run |
| `model/` | the real-number model, its testbench and its generated parameter files |
| `tests/` | pytest tests of the measurements, the stimulus writer and the rule script, the sequencer's Icarus bench in `tests/seq/`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copy of the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table and design notes |
