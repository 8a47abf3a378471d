# sitcrl datasheet

sitcrl is a 16-word by 16-bit static RAM hard macro with a write mask on every bit, for IHP
SG13G2. It runs from 1.08 to 1.32 V and from -40 to 125 C, and uses sg13_lv MOS devices only.

Each bit is a 12T ratio-less cell. The cell holds its bit in a loop of an inverter and a
tri-state inverter. A write opens that loop with the write word lines and drives the new value
in through an n and p transfer-gate pair, so no device has to overpower another inside the cell.
A read turns on a push-pull tri-state inverter onto a static read bit line (RBL), with no
precharge. Each column has a sense inverter on RBL, a weak keeper that holds RBL between reads,
a write driver on the write bit line (WBL), and a mux that feeds the write driver from either
the data pin or the column's own read data. A masked column takes the second path, so its cell
is rewritten with its own value while the write word lines are open.

The periphery runs from its own rail (VDDP) behind a header switch. In standby the header is
off and isolation clamps on the array rail (VDD) hold every word line off, so the array keeps
its data while the periphery's rail is discharged.

## Where the figures come from

Every figure below names the sign-off run that made it and its source:

- extracted: a transistor-level run of the whole macro (or of one column) in ngspice, with
  every drawn leaf (column, row slice, decoder, header, column control strip and the
  sequencer's routed block) extracted with its wiring capacitance, and the wires between the
  leaves estimated. The macro's figures and those of the column's
  own benches come from the latest clean-clone sign-off run, which ended SIGNOFF PASS for every
  configuration (README, Results);
- model: the real-number SystemVerilog model, with parameters fitted from block runs at the
  same corner.

| corner | process | VDD | temperature |
|---|---|---|---|
| typical | tt | 1.20 V | 27 C |
| slow | ss | 1.08 V | -40 C |
| fast | ff | 1.32 V | 125 C |
| sf | sf | 1.08 V | -40 C |
| fs | fs | 1.08 V | 125 C |

Where a figure is given at another temperature of a corner (slow at 125 C, fast at 27 C), the
run kept that corner's process and supply.

## Pins

| pin | direction | function |
|---|---|---|
| A[3:0] | input | word address, stable while RDE, LBE or WRE is high |
| D[15:0] | input | write data |
| M[15:0] | input | write mask, 1 keeps bit i during a write |
| RDE | input | read phase, opens the read word lines of row A |
| LBE | input | loop-back phase of a write, masked columns feed their own read data to the write driver |
| WRE | input | write phase, opens the write word lines of row A |
| Q[15:0] | output | read data (see below) |
| CLK | input | sequencer clock, 50 MHz |
| RST_N | input | asynchronous reset of the sequencer into standby |
| PD | input | power-down request, sampled on the rising edge of CLK |
| READY | output | 1 while the periphery is up and the clamps are released |
| VDD, VSS | supply | array rail and ground |

RDE, LBE and WRE are ignored while READY is 0. In every run of this datasheet each input is
driven through a kit buffer with 100 ps edges, and each Q drives one kit buffer input and 10 fF.

### What Q shows

Q is gated by READY. While READY is 0, Q is held at 0, and it is below 10% of VDD from 1 ns
after READY falls until READY rises again (row wake_q_low, 0.0004 x VDD at worst over the five corners, wake, extracted).

While READY is 1, Q follows the column's sense inverter at all times, not only during a read.
Note the following cases:

- Right after READY rises, Q shows the level that the keeper holds on RBL, which is the level
  it settled to as the periphery powered up, or its last level after the isolated mode. This
  is not a stored word. Read the word that you need before you use Q.
- During a read, Q changes to the addressed word within the read access time after RDE.
- After RDE falls, the keeper holds RBL, so Q keeps the last word read until the next read or
  write.
- During a write, Q first shows the old word of the addressed row, because every write starts
  as a read. Once the write word lines open, the unmasked bits change to the written data
  before RDE falls. Masked bits keep showing their stored value.

## Operation

Each 20 ns cycle starts on a rising edge of CLK. Drive the phases from your own clock edges as
in the table. A read raises RDE only. A write raises RDE, LBE and WRE.

| event | time after the rising CLK edge |
|---|---|
| A, D and M change | 0.3 ns |
| RDE rises, falls | 1.0 ns, 19.0 ns |
| LBE rises, falls (writes only) | 7.0 ns, 17.5 ns |
| WRE rises, falls (writes only) | 9.0 ns, 16.0 ns |
| Q sampled (reads) | 18.5 ns |

### Mask behaviour

A write opens the read word lines of row A first, so every column reads its cell onto RBL.
When LBE rises, each column whose mask bit is 1 switches its write driver from D to its own
sense output. WBL then carries the cell's own value, and when WRE opens the write word lines
the masked cell is written with the bit that it already holds. Columns whose mask bit is 0
write D. Because RWL and LBE rise before WWL and fall after it, a masked cell is always driven
by its own column loop while its own loop is open.

The loop-back window is the 2.0 ns from LBE rising (7.0 ns) to WRE rising (9.0 ns). WBL of a
masked column must settle within it.

| figure | value | limit | run and source |
|---|---|---|---|
| loop-back settle, LBE 50% to WBL 90%, worst of five corners | 1.23 ns at slow | 2.0 ns | pattern, extracted |
| masked cells flipped, 20 mismatch samples, slow, -40 C | 0 | 0 | crl_mc, extracted |
| shortest time a masked cell's loop is fully open, 20 samples | 6.12 ns | at least 3.0 ns | crl_mc, extracted |

Figure 1 shows two write cycles of row 0 in one column at slow, each with the same D. The
first is masked: WBL swings to the cell's own value when LBE rises, and X0 is kept. The second
is unmasked, and X0 takes the new value. Q shows the stored bit from the first read and changes
only after the unmasked write has flipped the cell (col_mask at slow, extracted).

![read and masked write of one column at slow, -40 C](column_slow.png)

## Timing

| figure | slow, -40 C | slow, 125 C | limit | run and source |
|---|---|---|---|---|
| read access, RWL 50% to Q 50% | 2.91 ns | 2.89 ns | 5 ns | access, extracted |
| read access, RDE 50% to Q 50% | 3.96 ns | 3.93 ns | none | access, extracted |
| LBE 50% to LBEG 50% at the far column | 0.326 ns | 0.330 ns | 0.4 ns | ctrl, extracted control strip |

The read access from RDE adds the address decoder and word-line driver to the access from RWL.
Sample Q at 18.5 ns after the rising CLK edge, as in the phase table, and no earlier than the
RDE-to-Q access after RDE rises.

The write window is the 7.0 ns for which WRE is high. A cell takes far less: from WWL 50% to
X within 10% of its new level, the slower of a write of 0 and of 1 takes 0.19 ns at slow,
-40 C (model_access, extracted column, the model's write time).

The cell's read pull-up and pull-down drive RBL against the column's keeper. The keeper's
current is at most 0.095 of the cell's read current over the swing to the sense
inverter's trip point (keeper bench on the schematic cell and periphery, the worst of sf and fs
at -40 C and 125 C; the
project holds it at or below 0.25).

## Power modes

| mode | how you enter it | current or power | run and source |
|---|---|---|---|
| active | READY = 1, the masked checkerboard pattern at 50 MHz | 117 uW at typical | pattern, extracted |
| isolated | PD = 1 for one rising CLK edge, then CLK held low | 0.12 uA at typical, 7.9 uA at fast | model |
| standby | PD = 1 for two rising CLK edges, then CLK held low | 0.245 uA at fast, 27 C, 5.58 uA at fast, 125 C | standby, extracted |

The active power is the average from the VDD source over whole cycles of the pattern, which
writes a checkerboard, rewrites its inverse with alternate columns masked, and reads all 16
words. The same pattern draws 93.4 uW at slow, 93.7 uW at sf, 98.9 uW at fs and 166 uW at
fast (pattern, extracted). While active, VDDP at the farthest column's write driver stays
within 0.036 x VDD of VDD at every corner (pattern, extracted; the 18.11 ohm of strap, tile
riser and rail applied to that column's simulated current). With the path as resistors and all
16 columns' write edges at once, the header's own bench reads 0.046 x VDD there at fast
(header, extracted header and control tiles).

The standby figures are taken with a 1 in every cell, the data of highest leakage, and
averaged from 40 ns after VDDP has fallen below 10% of VDD to the end of the run. The specification's limits are 1.5 uA at fast, 1.32 V, 27 C, and 20 uA at 125 C. At 27 C
the periphery's nodes are still discharging through that window, so the figure is above the
settled leakage, which the model puts at 0.170 uA at fast, 27 C. At 125 C the model is 3.6%
below the bench (model 5.37 uA; README, The model).

The isolated figures are the model's static leakage with CLK held low, at each corner's own
temperature.

In standby you can lower VDD to 0.8 V. All 256 bits were kept with
VDD at 0.8 V in standby and then restored to 1.08 V, at slow, -40 C (retention, extracted).
Raise VDD back to its operating range before you release PD.

## Wake-up sequence

To enter standby:

1. Finish the last access and drive RDE, LBE and WRE low.
2. Raise PD. The first rising CLK edge with PD high drops READY and closes the clamps.
3. Give a second rising CLK edge with PD still high. It turns the header off.
4. Stop CLK low if you like. CLK must give these two rising edges with PD high before it stops,
   or the macro stays in its isolated mode with the periphery powered.

To wake up, drop PD and run CLK. The first rising edge that samples PD low turns the header on.
The third such edge releases the clamps and raises READY. Start accesses in the cycle after
the one in which READY rose. With a 20 ns clock, PD falling to READY rising is at most
20 + 2 x 20 = 60 ns for any clock alignment, plus the sequencer's delay from CLK to READY.

| figure | value | limit | run and source |
|---|---|---|---|
| PD falling to READY rising, worst clock alignment, slow | 61.2 ns | 100 ns | wake, extracted |
| bits changed by power-down and wake-up, every corner | 0 | 0 | wake, extracted |
| first read after READY, bit errors, every corner | 0 | 0 | wake, extracted |
| largest word-line excursion through power-down and wake-up | 0.0076 x VDD | 0.1 x VDD | wake, extracted |

A reset (RST_N low) puts the sequencer straight into standby, whatever its state.

Power-up rule: hold RST_N low while VDD rises and release it only once VDD is within its range.
If RST_N is high while VDD rises, the sequencer's two registers and its settle count may come up
in any code. No code releases the clamps or raises READY while the header is off (CLAMP, CLAMP_N,
READY and READY_N decode ready_q and header_on together), so the word lines stay clamped and Q
stays low. The first edge with PD low then turns the header on and starts the settle afresh, and
READY rises on the second edge after it, as in a wake-up from standby. If a code comes up with the
header on, VDDP ramps from that moment and the macro may raise READY before VDDP has settled, and
the stored bits are undefined as after any power-up; a reset, or a power-down with PD, followed by
a wake-up, brings it into the sequence above. The transistor run of the sequencer netlist (the flow's final one) from
the code ready_q = 1, header_on = 0 (`make seq-powerup`, typical, outside CI) turned the header on
at the first edge (HDR_N falling at 10.5 ns) and raised READY at 50.7 ns, the second edge after it,
with CLAMP no lower than 1.06 V and READY below 0.6 mV before. Figure 2
shows a power-down and a wake-up at typical (wake, extracted). The current spikes are the
clock's edges on the sequencer and the header's turn-on.

![wake-up at typical](wake_typical.png)

## Area

| leaf | drawn size | placed | area |
|---|---|---|---|
| column, 16 cells and the periphery | 4.525 um x 60.65 um | 16 | 4,391 um2 |
| column control tile | 4.525 um x 9.3 um | 16 | 673 um2 |
| control end cell | 47.85 um x 9.3 um | 1 | 445 um2 |
| word-line driver | 12.5 um x 2.82 um | 16 | 564 um2 |
| word-line clamp | 12.5 um x 2.82 um | 16 | 564 um2 |
| row decoder: word rows 11.96 um x 45.12 um, predecoder rows 17.9 um x 17.2 um | 17.9 um x 62.32 um | 1 | 848 um2 |
| header | 11.43 um x 12.73 um | 1 | 146 um2 |
| sequencer, routed by the flow | 27.84 um x 20.58 um | 1 | 573 um2 |
| all leaves | | | 8,203 um2 |

The sizes are the drawn pitch boxes of the leaves (`make layout`; `layout/plot_floorplan.py`
prints them); wells and rails that a leaf shares with its neighbour are counted once. The bit
cell's drawn boundary is 4.525 um x 2.82 um = 12.76 um2. The leaves add up to 8,203 um2 against
the plan's 8,500 um2 for the macro. Placed side by side as the floorplan sets them (Figure 3,
no wiring between them drawn), their bounding box is 137.4 um x 70.0 um = 9,612 um2, so the
macro's outline will be larger than the plan until the decoder, the sequencer and the pins are
packed tighter. In that picture the decoder's predecoder rows overlap the control strip's end
cell by 2.03 um; the assembly of the macro, a later step, must move one of them. The macro's
own outline and its abstract are not given yet.

![the drawn leaves as the floorplan places them](../layout/sitcrl_floorplan.png)

One control tile sits under each column, its top edge on the column's bottom edge, and holds
that column's data and mask buffers and 190 fF of the VDDP decoupling. LBEG, READY_N and the
VDDP strap cross the tiles on Metal3 and join by abutment. The end cell, left of the first tile,
holds the address buffers and the three phase gates.

## Curves over temperature

The model gives the read access and the standby current between the corners' own temperatures
(Figure 4). Its parameters are fitted by the model_access bench at each corner from block runs
of the extracted column, row slice and header and of the schematics of the other blocks, at the
corner's supply only (`make model-params`, whose parameter files are the same as those fitted in
the clean-clone run of the README's Results). Access figures are fitted at -40, 27 and 125 C and
interpolated linearly, and leakage is fitted every 15 C and interpolated exponentially. The
sense stage is fitted on a run of its own, apart from the read that the model is compared with.
The model's access lies within 7.9% of the extracted column's at each corner's own temperature
(model_access, `make model-params`, extracted column), and reads fast at slow.

| corner | model access, RWL to Q | extracted column | error |
|---|---|---|---|
| typical | 1.461 ns | 1.490 ns | 2.0% |
| slow | 2.533 ns | 2.750 ns | 7.9% |
| fast | 1.029 ns | 1.013 ns | 1.6% |

![model access and standby current over temperature](model_temperature.png)
