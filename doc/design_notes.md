# Design notes

Each note gives a failure met while designing sitcrl, its cause and its fix. Figures name the
run that made them and say whether the column was the schematic or the extracted layout. Notes
written before the column was drawn come from the schematic.

## Circuits

### Keeper too strong cold against the cell's read pull-up
The first keeper NMOS of 0.15/4 um drew 0.39 of the cell's series-PMOS read current at fs,
1.08 V, -40 C, because the cell's pull-up is the weaker read direction and the long-L keeper
is strongest cold. The keeper NMOS is now 8 um long (ratio 0.20 at full drain voltage, 0.10
averaged over the swing to the sense trip) and the keeper PMOS 2 um long (0.10 at sf, -40 C).
Run: a DC sweep of one cell against the periphery at sf and fs, -40 C and 125 C, outside CI.

### Read access unbalanced between the two polarities
With a 0.6 um sense NMOS and a 0.3/0.15 um SO_N inverter, Q fell in 2.10 ns and rose in
1.36 ns at ss, 1.08 V, 125 C, because RBL rises more slowly through the cell's PMOS stack.
The sense NMOS was widened to 1.0 um, which moves the trip point to about 0.45 x VDD, and the
SO_N inverter was doubled, giving 1.95 and 1.43 ns. Run: the column development bench at ss,
outside CI.

### READY shorted to its own register in the SPICE netlist
The sequencer's internal nets `ready` and `ready_n` became the same nodes as the ports READY
and READY_N, because SPICE names are case-insensitive. READY sat at 0.98 V from reset and the
slow transient never woke. The registers are now named `ready_q` and `ready_q_n`, and
`syn/verilog_to_spice.py` refuses two nets or instances whose names differ only in case.

### Reset-to-one register mapped behind an inverter
Yosys maps a register that resets to 1 onto a reset-to-0 flop with an inverter on Q, so the
output no longer came straight from a register. The header and READY registers are kit
`sg13g2_dfrbp_1` instances in the RTL, and the set-polarity outputs come from Q_N.

### Keeper bench lost the pull-up cell's bit
With the cell's loop closed, the keeper bench's operating point at -40 C (typical and sf) went
through gmin stepping, which drops the `.nodeset` hints, and the cell settled at X = 0. The
bench now opens the cell's write word lines too, so the write driver sets X and the circuit has
one operating point. At typical, 125 C and at fs, -40 C the ratios equal those of the earlier
closed-loop runs (0.0376 and 0.0947).

### Clamps released by a power-up code
Cause: both sequencer registers are sg13g2_dfrbp_1, which come up in any state when RST_N is
high while VDD rises. CLAMP, CLAMP_N and READY were taken from ready_q alone, so the code
ready_q = 1, header_on = 0 released the clamps and raised READY with VDDP at 0, and the next
edge with PD low kept READY high and turned the header on with no settle. Fix: an up decode
(nand2 of ready_q and header_on, then an inverter) drives CLAMP, CLAMP_N, READY and READY_N, and
the next-state logic starts a fresh settle whenever an edge samples PD low with the header off.
seq_bench now loads each of the 16 register codes without a reset, with PD low and high at the
next edge, and checks that CLAMP stays high and READY low whenever HDR_N is high and that READY
rises only on the third edge after the edge that turned the header on; with the old RTL it
reports 23 failures, with the new 0 (2729 checks). The planted settle fault still gives 323
failures. `make seq-flow` after the change: worst setup slack 14.36 ns at slow, worst hold slack
0.174 ns at fast, 58 s user CPU.

Transistor run (`make seq-powerup`, benches/seq_powerup.sp, the Yosys kit-cell netlist at
typical, 1.20 V, 27 C, outside CI): .ic on the flops' latch nodes set ready_q = 1 (1.200 V at
9 ns) and header_on = 0 with RST_N high and PD low. CLAMP stayed at VDD and READY under 0.5 mV
until the first edge; HDR_N fell at 10.36 ns (the edge at 10 ns turned the header on), CLAMP fell
at 70.42 ns and READY rose at 70.60 ns, on the third edge after it. The run took 26 s of CPU.
With the two-edge settle, on the flow's final netlist (the settle flops renamed settle_reg0 and
settle_reg1 in the bench's .ic lines), the same run turned the header on at 10.50 ns and raised
READY at 50.74 ns, on the second edge after it; CLAMP fell at 50.57 ns and stayed above 1.06 V
before, and READY stayed under 0.6 mV until then.

### VDDP rail resistance out of every run
Cause: extraction is capacitance only, so the 160 nm Metal1 VDDP rail inside each column and
the strap from the header never reached a simulation, and pattern_vddp_droop read the header's
output. The path from the header's output to each column's write driver is a Metal2 strap 2.0
um wide as planned (30 um to column 0, 1.545 ohm, then 4.525 um a column, 0.233 ohm) and the
column's rail as drawn (0.16 um by 10.06 um from its port to its top end, 62.9 squares at 0.135
ohm, 8.49 ohm), the kit's tech LEF giving the sheet resistances: 10.03 ohm at column 0 to 13.53
ohm at column 15 (`sitcrl_sim/vddp_path.py`). The whole rail is counted in series with all of
the column's VDDP load, which puts the write driver at the rail's far end.

First fix, chained resistors: one 1.545 ohm feed, then fifteen 0.233 ohm segments with each
column's rail hanging off its own node, so the columns share the strap's current. Pattern at
fast on that chain (`signoff sim signoff/sitcrl.toml pattern --corner fast`, extracted column,
schematic header and row slice): 0.0475 x VDD at column 15 against 0.0447 x VDD at the header's
output, limit 0.05, 0 errors, 25.5 CPU minutes; at typical and at slow, -40 C, with the
extracted header and row slice, 0.0338 and 0.0266 x VDD. In the clean-clone CI run the chain
stopped pattern at sf (406 ns) and decode at typical (234 ns) on a time step too small at the
header's output. Decode at typical to 250 ns from the CI run's own deck, outside CI: the chain
failed again, and failed with the header's schematic in place of its extraction and with 3.5
fF and 0.5 fF of strap capacitance at its nodes; without the resistors, and with one resistor a
column carrying its whole path, it ran through.

Second fix, one resistor a column carrying its whole path. The next clean-clone CI run stopped
pattern at slow, -40 C at 406.771 ns and at sf at 406.61 ns, again on a time step too small at
the header's output (1471 and 1407 CPU seconds into the runs); that CI run was stopped there.
Both stops come as RSEL_N0 falls and RWL0 starts to rise, in the first read of the masked pass,
the cycle in which the address goes from row 15 to row 0 and the odd mask bits first rise.
The pattern deck of that run at slow, -40 C, cut to 408 or 420 ns, was then run outside CI,
one ngspice thread each, with one change each:

| change to the CI deck | result | CPU seconds |
|---|---|---|
| none | stop at 406.771 ns | 1383 |
| `itl4=40` (also at sf: stop at 406.61 ns) | stop at 406.771 ns | 1358 |
| default sparse solver in place of KLU | stop at 406.771 ns | 2086 |
| no `rshunt` | stop at 406.771 ns | 1210 |
| 1 ohm a column | stop at 406.771 ns | 1350 |
| 1 mohm a column | stop at 406.771 ns | 1322 |
| resistor on column 15 only, the others straight on VDDP | stop at 406.771 ns | 1020 |
| 10 fF added at each column's end | stop at 406.771 ns | 1067 |
| 0 V source in series with each resistor | stop at 406.771 ns | 1238 |
| header decoupling's merged source area given as one device's | stop at 406.771 ns | 1228 |
| largest step 0.19 ns | stop at 334.8 ns | 1010 |
| no resistors, columns on VDDP | through 408 ns | 1194 |
| a 0 V source a column | through 408 ns | 982 |
| `method=trap` | through 420 ns | 1167 |
| gear with `maxord=1` | through 408 ns | 2238 |
| each resistor as a 0 V source and a current-controlled voltage source | not at 408 ns after 33 CPU minutes, stopped | about 1990 |
| `reltol=1e-4`, whole pattern | unfinished after 56 CPU minutes, stopped | about 3340 |

Any resistor element between the header's output and a column stops the run at the same
event, whatever its value, while a 0 V source there does not; the cause inside ngspice was not
found. Decode later stopped with no resistor at all, and ran through with the row slice's
schematic (Decode stopped with the extracted row slice), so the resistors moved a stop that
comes with the extracted row slice rather than causing it alone. Trap moved the loop-back settle by 5.5% on the whole pattern (Word-line loads and CPU
cuts, attempt 5), and maxord=1 and reltol=1e-4 cost far more time, so no solver setting was
changed. These runs took about 485 CPU minutes.

Fix as built: the top level holds one 0 V source between the header's output and each column's
VDDP port, and the pattern deck records column 15's current through it. The pattern's post
takes VDDP at column 15's far end as V(VDDP) - 13.53 ohm x I(column 15) at every time point,
and pattern_vddp_droop reads that. This leaves out two things, written here and kept in
`signoff/pending` under R26: the drop's feedback on the columns' own timing (the columns run on
the header's output), and the drop that the other columns' current adds along a shared strap.
By hand, with the header bench's 0.26 mA edge from each column at fast (Header drawn), 16 x 0.26
mA through the feed and the shared segments would add about 12 mV, 0.009 x VDD at 1.32 V, at
column 15, which the chained fast run above holds. The strap is not drawn yet; its drawn width
and the spread decoupling of the next issue settle it.

Third attempt, with the strap drawn. The column control strip puts the strap on Metal3 2 um
wide under the columns, each tile's riser into its column, and about 190 fF of decoupling in
each tile. The top level then held the path as a subcircuit of resistors (2.45 ohm along the end
cell, 0.233 ohm a column, 12.16 ohm of riser and rail up each column, `sitcrl_sim/vddp_path.py`)
with each tile on its own strap node, so that the decoupling fed its column locally. In the
clean-clone CI run of that tree, pattern at typical stopped at 406.5 ns on a time step too small
at CLAMP after 36.5 CPU minutes (2190 s), at the start of the second masked write, and the four
other corners had not finished after 60 minutes of wall time with 44 to 45 CPU minutes each, on
a machine shared with three more pattern runs of the same tree, which also ran out of time at
typical, slow and sf. Wake at typical on that tree took 757 and 813 CPU seconds for its two
runs, where the same bench took 536 and 539 s at slow on the tree before, with the column,
row slice and header the only extracted leaves and no resistors. The strap segments make
nodes whose time constants are tens of femtoseconds (0.233 ohm against the tiles' 190 fF) and
the rails about half a picosecond (12.16 ohm against each column's 38 fF); that may be what
holds the step down, but it was not shown. That CI run was stopped, and these runs took about
410 CPU minutes in CI and about 250 outside it.

Fix as built now: the whole-macro top level again holds one 0 V source between the header's
output and each column's VDDP port, with the 16 tiles on the header's output, and pattern's post
applies the path's resistance (now 14.62 ohm at column 0 to 18.11 ohm at column 15) to column
15's recorded current. The header's bench keeps the resistors: it loads the extracted header
with `spice/sitcrl_vddp.spice` (the same path, generated beside the top level), the 16 extracted
tiles on their strap nodes, each column's 38 fF and each column's write edge at its rail's end,
and its rows header_vddp_droop and header_far_droop read the header's output and column 15
(Header's far-column droop with the decoupling spread). That bench ran through at every corner
that was run, in about a minute each. R26 stays partly built in `signoff/pending` for the
whole-macro runs.

### Decode stopped with the extracted row slice
Cause inside ngspice or the PSP model not found; decode now integrates with trap. The
clean-clone CI run with the 0 V sources above passed pattern at all five corners (0 errors,
droop at column 15 at most 0.0347 x VDD at fast), and every other row of sitcrl, but decode at
typical stopped at 294.4 ns on a time step too small at the header's output, so decode_errors
and decode_wordlines had no value and the run ended SIGNOFF FAIL. The decode deck of that run,
cut to 300 ns, one change each, outside CI (typical, one ngspice thread each, six at once):

| change to the CI deck | result | CPU seconds |
|---|---|---|
| none | stop at 294.4 ns | 838 |
| no 0 V sources, columns straight on VDDP | stop at 294.4 ns | 912 |
| header as its schematic | stop at 294.4 ns | 879 |
| word-line driver and clamp as their schematics | through 300 ns | 861 |
| `method=trap` | through 300 ns | 741 |
| word-line driver extracted, clamp as its schematic | through 300 ns | 929 |
| clamp extracted, word-line driver as its schematic | through 300 ns | 950 |
| both extracted, their coupling capacitors dropped | through 300 ns | 910 |
| both extracted, their drawn junction areas and perimeters dropped | through 300 ns | 938 |

So the stop needs the whole extracted row slice, and not the VDDP path: decode stops the same
way with no source or resistor between the header and the columns. But each smaller change to
the row slice (either block as its schematic, no coupling capacitors, no junction areas) also
ran through, so no single element is singled out. The stop behaves like an event that a small
change of the trajectory avoids or moves, as the 0.19 ns largest step moved pattern's stop from
406.8 to 334.8 ns; in pattern it also came as row 0's driver switched (RSEL_N0 falling).
These runs took about 132 CPU minutes, and a gear `maxord=1` run that was stopped unfinished
about 14 more.

The next runs looked at the stop itself, from the same deck at typical, outside CI:

- Cut to 296 ns with every node saved from 289 ns and the largest step held at 0.2 ns: stop at
  294.435 ns, timestep 2.5e-22 s. The last accepted steps grew from 5.6 to 88 ps as row 10's
  write select fell in the first write of row 10 (WRE rose at 294.0 ns): at the last accepted
  point WSEL_N10 was at 0.24 V, the driver's WE10 at 0.32 V and its inner node net2 at 0.65 V.
  No node stood more than 0.17 V outside the rails, and VDD gave 89 uA. So decode's stop, like
  pattern's, comes as one row's driver switches. From that point ngspice cut the step by 8 about
  thirteen times, from 88 ps to 2.5e-22 s, without converging. Newton failing at every step
  from one accepted state points at a device's evaluation rather than at the step, yet every
  small change of the trajectory so far avoids the stop.
- The same cut with `tstart` at 289 ns and no largest step given, so that ngspice took 0.14 ns
  from the shorter window: through 296 ns.
- Interactive runs held at 294.43 ns and resumed with `itl4=100`, `itl4=1000`, `reltol=1e-4` or
  `gmin=1e-9`: all four through 297 ns. The hold itself moved the time points (the first point
  after it was 294.4388 ns, past the batch run's stop), so they do not tell the settings apart
  from the moved trajectory.
- Whole decode with `reltol=1e-4` on gear: unfinished after 60 CPU minutes, stopped.
- Whole decode with `method=trap`: through 725 ns, 0 bit errors and 0 word-line errors, 1784
  CPU seconds with seven runs at once.

No build of ngspice with its convergence trace is on this machine, so the failing device was
not named. These runs, with four earlier interactive ones whose breakpoint held at every later
point and so never resumed, took about 244 CPU minutes.

Cross-check at slow, -40 C: decode's deck as `signoff sim` writes it for the slow corner, whole,
gear against trap. Both ran through, both read 0 bit errors, and both flag the same 62 word
lines (the same edge, line and row in each), their levels at most 0.022 V apart; gear took 1949
CPU seconds and trap 1692 (61 CPU minutes for the two). The 62 flags are each the previous
access's RWL or RWLB (31 of each), still closing at the next clock edge, which the word-line
check counts because its window opens at the edge: RWL2 is at 0.87 V at 145.0 ns at slow (0.06 V
at typical in the trap run above). In each of the 31 hand-offs from one row to another in the
gear run, the old row's RWL and RWLB cross half VDD 1.83 to 2.04 ns before the new row's do, so
no two rows' read word lines are open together there. Decode is judged at typical only (its
rows' reason: no corner bears on which row opens), so these flags do not enter the sign-off;
they are written here because the same check would count them at slow.

Fix as built: the decode deck alone integrates with trap (`benches/generate_decks.py`, METHOD).
Its figures are counts of wrong bits and wrong word lines, which the cross-check found the same
on trap and gear. Every deck with a timing, power or voltage figure keeps gear, since trap moved
the loop-back settle on pattern (Word-line loads and CPU cuts, attempt 5). The VDDP path's
resistor elements stay out (R26 in `signoff/pending`): their stop came in pattern, on gear.
In the next clean-clone CI run, decode on trap ran through at typical with 0 bit errors and 0
word lines wrong, in 21.2 CPU minutes, and the run ended SIGNOFF PASS for all three
configurations (Simulation cost).

### LBEG late at the far column with four driver units
The first cut gave LBEG the phase driver of RDEG and WREG, one NAND2 and four inverter units
(N 1.2 um, P 2.4 um in all). Into 16 tiles and 16 columns' LBE (about 100 fF with the track),
`signoff sim signoff/sitcrl_periphery.toml ctrl --corner slow` read 0.428 ns from LBE at the
end cell to LBEG at the far tile, over the 0.4 ns budget, with 0.45 to 0.49 ns edges there. The
NAND2 took 0.10 ns of it and the driver the rest. LBEG now has eight units behind two NAND2 in
parallel, and the same run reads 0.326 ns at -40 C and 0.330 ns at 125 C (extracted end cell
and tiles). RDEG and WREG keep four units.

## Layout

### Contacts and gate pads too close to the gates
The first drawn transistor broke Gat.d, because a contact region wider than the 0.15 um channel
sat 0.04 um from the gate. Contact-to-gate space is now 0.14 um in the cell and 0.245 um in the
periphery. The contact pads of the split gates (RWL, WWLB) then broke Gat.b at 0.095 um from
the neighbouring Y gate ends, so the pads and their vias moved 85 nm off their gates.

### Rules that Magic's checker does not apply
The 0.35 um substrate tie gave less than 0.25 um2 of pSD (pSD.k), and the contacts of X and Y
joined by vertical links had no 0.05 um Metal1 end cap (M1.c1). Only the kit's KLayout deck
reported them. The tie is now 0.60 um wide, and a short Metal1 piece caps each contact.

### Odd rows labelled with mirrored word lines
The word-line labels of the mirrored rows were mirrored twice, which swapped RWL with RWLB and
WWL with WWLB on 8 rows. LVS refused it. The slip is kept as the planted layout fault.

### Open source through a contactless slot
The NOR pull-down of the Q gate had one extra net in LVS, because the diffusion through a slot
with no contact was not drawn. Diffusion now runs through every contactless slot.

### Magic kept stale cells
Magic's `save DIR/NAME` renamed the cell to the path, so the sign-off found no cell sitcrl_col,
and loading a `.mag` left from an earlier run kept its old instances. The script changes into
the output folder and deletes old `.mag` files before it draws.

### Columns side by side broke pSD.b
Three columns abutted failed pSD.b (0.31 um) 96 times, because the P rows sat 0.105 and 0.26 um
inside the column edges. They now sit 0.335 um inside both edges, which took the cell from 4.22
to 4.525 um wide (11.9 to 12.76 um2). The DRC of one column cannot see this; it was run on
three abutted copies outside CI.

### Control strip's first DRC
The first tile and end cell failed the kit's deck on six rules. The well tie beside the P row
was 0.3 um square (Act.d, 0.122 um2) and sat inside the P row's implant (pSD.e, pSD.f, pSD.g,
Cnt.g1); it is now 0.36 um square above the VDDP rail, which raised the N-well to 4.07 um and
the tile to 9.3 um. The N-well stopped at the tile's sides, 0.11 um from the first P row (NW.c);
it now runs 0.21 um past both sides, as the column's does. The input pads and via landings were
under the Metal1 minimum area (M1.d); the pads are now 0.38 um tall, with the P contacts moved
up their row to leave the space. The substrate tie was 0.25 um from an NMOS gate (pSD.j), and
the end cell's Metal4 straps were 0.15 um apart (M4.b), then 0.21 um where the project's own
wide-line check asks 0.24 um. LVS matched from the first run. The tile was also run abutted to
the end cell, two more tiles and three columns above them (signoff's drc on a scratch assembly,
outside CI), which passed.

## Benches and simulation

### Initial conditions on a missing node are only a warning
ngspice prints "IC on non-existent node ... ignored" and goes on. In a first probe the cell's
X and Y were subcircuit ports, so the `.ic` was dropped silently. X and Y are internal nets of
sitcrl_cell, and every bench that starts from `.ic` compares the stored bits at its end, so a
dropped `.ic` shows as bit errors.

### A long print step stops the sequencer on a time step
The access deck at typical with `reltol=1e-3` and a 1 ns print step (which also set the largest
step) stopped with "timestep too small" at a sequencer node 47 ns into the run. With the same
`reltol=1e-3` and a 0.2 ns step it runs, and gave 0.976 ns where `reltol=1e-4` gave 1.005 ns.
Every whole-macro deck keeps the 0.2 ns step.

### The pattern overran its time limit at the tight tolerance
With `reltol=1e-4` the pattern at typical had not finished after 30 CPU minutes (its limit
then), and the decode run likewise. Every whole-macro deck now uses `reltol=1e-3` with KLU,
gear and `rshunt=1e12`, which brought the pattern to 26 minutes. The access run at typical,
-40 C gave 0.976 ns at `reltol=1e-3` against 1.005 ns at `reltol=1e-4`. The column's crl_mc
deck uses the same tolerance, which took its nominal run from about 6 to 3.7 minutes.

### Q rose before READY at wake-up
The first wake run at typical gave a Q of 0.56 x VDD while READY was still low. READY_N was
buffered ahead of READY at both edges, so at wake-up the Q gates opened about 150 ps before
READY rose at the pin. READY_N is now NAND(ready register, READY pin): it rises with the
register at power-down and falls only once READY has risen. The largest Q while READY is low
is now 0.0002 x VDD at slow.

### Read bit line not opposite the first masked word
The first crl_mc run found 15 of 16 words with RBL opposite X before the read word line
opened. The first word followed an idle cycle, so RBL held whatever the keeper had settled to.
The run now starts with a read of the far word, whose X is opposite that of word 0.

### Schematic probe paths under the extracted column
signoff maps a probe such as `v(xcol.xcell3.x)` onto the flat extracted column
(`v(xcol.xcell3_x)`) only where the drawn cell is placed in the deck itself. Through the macro
(`xdut`) the path is passed on unchanged, so every whole-macro run with the extracted column
stopped at its `.ic` lines (ngspice 45 stops on a syntax error where a missing node has a
`{vdd}` value, and signoff counts the warning on a missing node as a fault). The
macro's stimulus writer now names the nodes of the column netlist that `signoff/sitcrl.toml`
simulates (`xdut.xcolC.xcellR_y`), and sets only each cell's low node. Naming both netlists
failed too, because signoff counts the warning on the missing name as a fault. The column
benches keep schematic names, which signoff maps, but their wave files then hold the flat
names, so the column figures accept either name (and refuse a file with both or none).

### Column access measured before the read
Under the planted layout fault the column access came out at -1.57 ns, because Q moved before
RWL rose. The measures now look only after each word line rises, so an early edge voids the
run instead of giving a figure.

### Stand-in peripheries missing beside the flat column
The extracted column holds no `sitcrl_colper` subcircuit, so crl_mc stopped on its 15 stand-in
peripheries. The column decks include the periphery's schematic netlist; beside the schematic
column the second copy is ignored with a warning.

### A B-source stimulus ran away
A trial stimulus of B-sources `pwl(time, ...)` kept its last slope past the last point, so
RST_N reached 490 V, the macro never woke, and the run looked 45% cheaper than it was. The
trial was dropped.

### Model's sense delay taken from an ideal ramp
The first fit drove RBL from an ideal ramp at the fitted slope to measure t_sense, and the
model read 10 to 11% faster than the extracted column at all three corners (1.327 against
1.479 ns at typical, 2.430 against 2.722 ns at slow, Q falling). Near the trip the keeper and
the sense stage's own Miller charge slow RBL, and an ideal source hides both. t_sense is now
measured with RBL driven by a cell of the column through a word-line step, and the model is
within 1.1 to 3.7% of the column in both polarities. Runs: model_access at typical, slow and
fast, outside CI.

### Model's sense delay taken from the compared read
Cause: t_sense and t_out, 47 to 67% of the predicted access, came from a transient of the same
column, rows and data as the read that the model is compared with, with a cell driving RBL, and
the bit-line term used currents averaged over the swing. A bit-line or keeper fit off by 30%
could still land inside the 15% row. Fix, in three steps, each run with model_access at
typical, slow and fast (`signoff sim signoff/sitcrl.toml model_access --corner C`, extracted
column, word lines loaded as in the macro):
1. The sense stage runs apart: every word line closed and RBL driven by a source along the
   model's own trajectory, t(V) = C_rbl x integral dV / (I_read(V) - I_keep(V)) from the DC
   curves, with the keeper and the extracted SO and Q loads on the nets. The bit-line term is
   that integral (I_net, the harmonic mean of the net current over the swing). The model then
   read fast by 11.7% at typical (1.313 against 1.488 ns, Q falling), 14.6% at slow (2.347
   against 2.749 ns) and 10.8% at fast (0.892 against 1.001 ns). Timing the column read at slow
   split the gap: RWL 50% to RBL at the trip 1.421 ns against the model's 1.347 ns, the trip to
   SO 50% 0.930 ns against 0.675 ns, SO to Q 0.397 ns against 0.325 ns. The sense stage, driven
   by a source, feels none of the charge that SO's swing couples back onto RBL.
2. A Miller term: C_miller, the capacitance from SO to RBL with RBL at the trip (an AC run with
   the signal on SO, averaged over SO's swing: 5.4, 4.3 and 6.7 fF at typical, slow and fast,
   mostly the long keeper's gates), and the cell's net current at the trip, I_trip. With the
   whole swing, C_miller x VDD / I_trip, the model read slow by 8.1%, 1.1% and 16.6%.
3. t_sense ends at SO 50%, so by then SO has swung VDD / 2: the term is C_miller x VDD / 2 /
   I_trip. With the word-line loads read from the extracted column (`make model-params`, the
   runs that wrote the committed parameter files), the model reads 1.461 against 1.490 ns at
   typical (-2.0%), 2.533 against 2.750 ns at slow (-7.9%) and 1.029 against 1.013 ns at fast
   (+1.6%), Q falling, the slower polarity at each corner; Q rising, -1.3%, -6.5% and +0.5%.
   At 76 C, between fitted points, 1.8%, 5.2% and 0.8%.
Steps 1 and 2 ran with stand-in word-line loads within 2% of the extracted ones.
The keeper ratio is computed as before, so the planted keeper fault still moves row
model_keeper_ratio. Each run spent 55 to 70 s of ngspice CPU.

### Miller charge in the small-signal C_rbl
With SO free, the AC capacitance of RBL rose from 32 fF to about 340 fF near the trip, where
the sense inverter's gain multiplies its gate-drain charge, and the swing average of C_rbl
depended on how close the last bias point came to the trip. The AC run now holds SO at its level
before the sense stage switches, and that part of the delay is left to t_sense.

### Model fit's cold leakage lost the cells' state
The leakage operating point at -40 C went through gmin stepping, which drops the `.nodeset`
hints, and every cell settled at X = 0. A transient from `.ic` gave a negative leakage at
-40 C instead, because the cells' inner stack nodes were still charging. Leakage now comes from
one DC sweep of temperature from 125 C down to -40 C: the hot start converges with the hints,
each later point starts from the one before, and every cell's X is checked at every point.

### Leakage law from three temperatures
Interpolated exponentially through -40, 27 and 125 C, the standby total was 28% off the swept
curve near 0 C, where the cells' leakage flattens cold. Leakage is now fitted every 15 C and at
the corner's temperature, and the law is within 1.3 to 2.2% of the sweep at every corner
(figure standby_law_error_pct).

### Committed model parameters older than the drawn header
Cause: `model/params/*.txt` and the README's model table came from `make model-params` before
the header and row slice were extracted into every run; CI fits the model afresh in each run,
so nothing failed, but the committed parameters and the figures read from them were stale.
Fitted now on the netlist with the extracted header and row slice, the model's fast standby
current at 125 C moved from 4.68 (X = 1 in every cell, old fit) to 5.01 uA (testbench data, new
fit), against 5.20 uA from the standby bench; which block accounts for the change was not
traced. Fix: `make model-params` rerun on the final netlist (its three parameter files are the
same, byte for byte, as those of the clean-clone run), `doc/model_temperature.png` redrawn from
them, and the README's model table and the datasheet's standby and isolated figures read again.

### CPU sum read a fault's report as a run
The first whole run with a planted fault stopped `sitcrl_sim.cpu_time`, because it took the
fault's own `run.log`, which is signoff's report of the patched copy, for an ngspice log with no
analysis time. It now reads only the simulation logs under the fault's `run/spec` folder, and a
test covers that layout.

### Model's standby current left out the sequencer and half the macro
The model gave 0.104 uA at fast, 25 C and 3.94 uA at 125 C in standby, against 0.228 and 4.82
uA from the standby bench (extracted column, X = 1 in every cell). Its leakage summed only the
cells, the column peripheries, the word-line drivers and clamps, and the header. Runs of the
standby deck at fast, 27 C and 125 C with a source on each block's VDD pin (outside CI) showed
what the rest draws over the bench's window: the sequencer's kit cells on VDD 34 and 646 nA,
the pin buffers and decoder 34 nA at 125 C through their n-wells (both sit on VDDP, which the
header has dropped), and the gate current that the sequencer's CLAMP, READY_N and HDR_N drive
into the 16 clamps, the 16 Q gates and the header. The model_access bench now also sweeps the
sequencer (its kit-cell netlist), the pin buffers and the decoder in each power mode, and
counts each input source held high with the block it feeds. The sequencer's registers hold
either state with CLK stopped, and their operating point needs gmin stepping, which drops
`.nodeset` hints, so a 22 ns transient walks one sequencer for each mode through reset and its
CLK edges, and its last point (`wrnodev`) hints every node of the sequencer's sweep. The model
of fast standby with X = 1 in every cell is now 0.147 uA at 27 C and 4.68 uA at 125 C, 35%
and 3% below the bench (model_access at fast, `make model-params`).

The gap at 27 C is not leakage. When the header turns off, the periphery's nodes that were
high (decoder selects, word-line driver outputs, SO, WBL) fall only to about 0.3 V through
their PMOS, and then drift down by subthreshold current; at 27 C that takes microseconds, and
their capacitance to VDD draws current all the while. The bench's window, 40 ns after VDDP
falls to the end of the run at 345 ns, catches I(VDD) at 259 nA at 200 ns and 197 nA at 345 ns,
still falling. The same deck run on to 3 us (5 ns largest step, a diagnostic outside CI) settles
to 152 nA, within 4% of the model. At 125 C those nodes settle in the first 100 ns, and the
window's mean is 2% above the run's last point.

## Simulation cost

The sign-off must stay within 180 CPU minutes where pattern at typical takes about 21, so that a
machine with 2 cores finishes CI in its 120 minutes on slower hardware too. It does not yet, and the item stands in `signoff/pending` as cpu_budget. Each
run records ngspice's analysis time (`rusage time`, CPU seconds) in its log, and
`python3 -m sitcrl_sim.cpu_time build/signoff/sitcrl build/signoff/sitcrl_col` sums them.

The latest clean-clone run (`.ci/run` on 8 cores, every drawn leaf extracted in every
whole-macro run: column, row slice, decoder, header, control tiles and end cell, and the
sequencer's routed block; each column on its 0 V source; decode on trap; the two-edge wake
settle) ended SIGNOFF PASS for sitcrl, sitcrl_col and sitcrl_periphery. It took 85.4 minutes of
wall time, the install, the sequencer's flow (about 95 s) and the build included, and spent
507.4 CPU minutes in ngspice (`python3 -m sitcrl_sim.cpu_time` on the three configurations'
folders):

| bench | runs | CPU minutes |
|---|---|---|
| pattern | 5 | 212.7 |
| crl_mc | 22 | 169.2 |
| wake | 6 | 49.4 |
| decode, on trap | 1 | 21.1 |
| standby | 2 | 14.4 |
| access | 2 | 9.8 |
| retention | 1 | 9.1 |
| planted WWLB fault, crl_mc at fs, -40 C | 1 | 6.2 |
| model_access, three corners | 3 | 5.9 |
| rowdec (periphery configuration, five corners) | 5 | 3.8 |
| planted keeper fault, model_access | 1 | 1.8 |
| seq, ctrl, header and row_slice (periphery configuration) | 5 | 2.7 |
| col_mask, and its planted mask-select slip | 2 | 1.0 |
| keeper, col_access | 6 | 0.2 |

Pattern at typical took 41.7 CPU minutes, so the scaled sum is 255.5 against the 180 of the
budget, and cpu_budget stays pending. The pattern runs took 2383 to 2652 CPU seconds each; with
three wake cycles in place of four every whole-macro deck is one cycle shorter, and the new
extracted leaves add their nodes. The pattern bench's time-out is now 90 minutes of wall time
(it was 60): the clean-clone run before this one, with the strap's resistors in the top level,
ran out of the 60 minutes at four corners on a loaded machine (VDDP rail resistance out of every
run), and a 2-core machine about 30% slower than this one would need about 55 minutes for one
pattern. The time-out bounds a run; no row reads it.

The clean-clone run before the decoder, control strip and sequencer were drawn ended SIGNOFF
PASS for sitcrl, sitcrl_col and sitcrl_periphery. It took 85.5 minutes of wall time, the install and
build included, and spent 508.2 CPU minutes in ngspice (`python3 -m sitcrl_sim.cpu_time` on the
three configurations' folders):

| bench | runs | CPU minutes |
|---|---|---|
| pattern | 5 | 214.2 |
| crl_mc | 22 | 172.7 |
| wake | 6 | 51.9 |
| decode, on trap | 1 | 21.2 |
| standby | 2 | 12.9 |
| access | 2 | 11.2 |
| retention | 1 | 8.6 |
| planted WWLB fault, crl_mc at fs, -40 C | 1 | 6.3 |
| model_access, three corners | 3 | 5.8 |
| planted keeper fault, model_access | 1 | 1.8 |
| col_mask, and its planted mask-select slip | 2 | 1.3 |
| keeper | 4 | 0.1 |
| col_access (column configuration) | 2 | 0.1 |
| header and row_slice (periphery configuration) | 2 | 0.2 |

Pattern at typical took 45.3 CPU minutes in this run, against 24.6 to 27.6 alone on this
machine: eight ngspice runs at once nearly double each one's CPU time here. Scaled to a pattern
of 21 minutes, the sum is 235.8 CPU minutes, so the budget of 180 is missed by about a third,
and cpu_budget stays pending. At the same scale a 2-core machine would need about 118 minutes of
wall time for the ngspice runs alone (235.8 / 2), with the flow, extraction, DRC, LVS and the
install on top of that, so the whole of CI would come to about CI's 120 minutes or over; this
is an estimate from the scaled sum, not a 2-core run. The extracted word-line loads and the
extracted row slice and header raised crl_mc's share from 56 to 80 CPU minutes, each scaled to
a pattern of 21.

The clean-clone run before it, with decode on gear, ended SIGNOFF FAIL for sitcrl on decode's
stop at 294.4 ns (Decode stopped with the extracted row slice), and make stopped before the
other two configurations. Its sitcrl configuration took 85 minutes and 525.6 CPU minutes, with
pattern at typical at 45.8, decode only to its stop (12.7): 240.7 scaled. The benches of over
2 CPU minutes took 4 to 9% more CPU time in that run than in this one.

An earlier whole sign-off, made by `.ci/run` in a clean clone on 8 cores with every whole-macro
and column run on the extracted column, ended SIGNOFF PASS for both configurations. It took 45
minutes of wall time and spent 243 CPU minutes in ngspice:

| bench | runs | CPU minutes |
|---|---|---|
| pattern | 5 | 105.1 |
| crl_mc | 22 | 73.6 |
| wake | 7 | 27.4 |
| decode | 1 | 15.2 |
| standby | 2 | 6.3 |
| retention | 1 | 4.8 |
| access | 2 | 4.0 |
| planted WWLB fault, crl_mc at fs, -40 C | 1 | 3.1 |
| model_access, three corners | 3 | 2.5 |
| planted keeper fault, model_access at typical | 1 | 0.8 |
| col_mask, and its planted mask-select slip | 2 | 0.4 |
| keeper | 4 | 0.1 |
| col_access (column configuration) | 2 | under 0.1 |

The sequencer's flow took about 1 CPU minute and its Icarus bench 0.02 s. Magic's extraction,
DRC, LVS and the Python steps are not in this sum. The run before it, without the WWLB fault,
spent 244 CPU minutes in 41 minutes, and the one before that, on the drawn column before the
model and the sequencer's benches, 261 in 43 minutes. The same pattern decks took 117.1, 110.8
and 105.1 CPU minutes in these three runs, so a bench's CPU time varies by up to 10% from run to
run on this machine.

CPU minutes of one run of each bench at one corner, with the extracted column, from
`signoff sim` on this machine:

| bench | corner | cycles | CPU minutes |
|---|---|---|---|
| pattern | typical | 52 | 27.6 |
| decode | typical | 36 | 18.8 |
| wake | typical, three runs | 16 | 14.4 |
| retention | slow | 21 | 6.1 |
| standby | fast, 27 C and 125 C | 17 | 7.5 |
| access | slow, -40 C and 125 C | 7 | 5.6 |
| crl_mc, one sample | fs, -40 C, nominal | 33 | 3.9 |
| col_mask | typical | 2 | 0.3 |
| keeper, col_access | each corner | DC, 1 | under 0.1 |
| model_access, ngspice and Icarus | typical, slow, fast | 3 DC, 3 AC, 7 short transients, 3 DC sweeps | 0.93, 0.90, 0.69 |

Of model_access's time, ngspice takes 0.69, 0.67 and 0.49 CPU minutes at typical, slow and fast
(figures cpu_s and ngspice_cpu_s of the runs of `make model-params`), the rest is Icarus and
Python. The sweeps of the sequencer, pin buffers and decoder, with the sequencer's hint run, take
0.16, 0.14 and 0.10 of those minutes; the column's leakage sweep alone, 0.08, 0.09 and 0.06.
Before they were added, the bench took 0.83, 0.71 and 0.71 CPU minutes, on a more loaded
machine.

A pattern run costs about 26 ms of device evaluation for each Newton iteration of its 4,600
PSP transistors, and a write cycle needs about 258 time points of 3.7 iterations each, most of
them set by the circuit's own switching rather than by the stimulus edges. The wake, standby,
retention, access and decode runs were shortened from 20, 18, 40, 9 and 38 cycles to 16, 17,
21, 7 and 36 cycles (RST_N is now low from the operating point and released 3 ns before the
first edge, and retention compares all 256 cells once instead of reading 16 words), and each
deck saves only the vectors its figures need. crl_mc runs its two polarity passes as one deck
with `alterparam` and `reset`, starts RBL from `.ic` in place of a first read, and uses KLU,
which took it from 50 to 33 cycles. Its 15 stand-in peripheries add about 45% to each sample.

These cuts were tried and not taken, each on a shortened pattern outside CI (10 cycles at slow,
-40 C, unless said otherwise), against a base run of the same deck:

| trial | CPU time against the base | figures against the base | outcome |
|---|---|---|---|
| `chgtol=1e-13` (16 cycles, typical) | 26% less | power 5.5% off | refused, over 2% |
| `reltol=2e-3` | 10% less | loop-back settle 1.8% off | refused, too close to 2% for 10% |
| `reltol=2e-3` with looser `vntol` and `abstol` | 3% less | | refused |
| smooth B-source stimulus, no breakpoints (16 cycles, typical) | 4% less | | refused |
| `method=trap` | 12% less | power 1.0%, settle 0.9% off, same bits | not enough alone |
| `trtol=14` | 7% less | settle 1.8% off, same bits | not enough alone |
| `trtol=28` | 16% less | settle 10.6% off | refused, over 2% |

None of them comes near the 35% that the budget needs, so every whole-macro deck keeps KLU,
gear, `reltol=1e-3`, `rshunt=1e12` and the 0.2 ns largest step. crl_mc was cross-checked once
at slow, -40 C with the default solver against KLU (flips 0, control 1, WBL and RBL opposite on
16 words, open time 6.5706 ns and X margin 0.5315 V in both), and its two-pass deck against the
one-pass deck (same bits, open time and margin; lowest VDDP 1.0517 V against 1.0503 V).

signoff runs a row's `at` temperatures apart from the corner's own, so wake at slow runs three
times (slow, slow at -40 C and slow at 125 C) where two would do, and access twice. That costs
about 5 CPU minutes of each sign-off.

Runs outside CI while the decoder, control strip and sequencer were drawn, by their ngspice
analysis times where the run finished and by their CPU time when stopped: the decoder's bench
about 15 CPU minutes (sizing, five corners, four crossings, the 5 ps check), the control strip's
about 10, the sequencer's bench about 6 and its flow about 8; wake at slow with two edges 18;
access and wake at typical on the tree with resistors 46; pattern on that tree, four runs
stopped or out of time, about 180; the header bench at 60 and 80 um and three corners about 5;
`make model-params` about 6 and the power-up run under 1. The clean-clone run with the
resistors, stopped, spent about 410 CPU minutes. About 700 CPU minutes in all.

signoff writes `schematic` in the netlist column of `spec/values.csv` for every row of
`sitcrl`, and calls the stretch rows "met on the schematic", although each run's `cells.spice`
holds the column as extracted by Magic (its first lines say so). The column configuration's rows
are labelled `layout`. The figures in this project name their source from the run's netlist.

## Crossings of the ranges

Each block's shortest bench was run once outside CI where the ranges cross: slow and cold, ff
at 1.08 V and 125 C, and sf and fs at both -40 C and 125 C. The column's col_mask and keeper
benches ran on the schematic column, the macro's access bench on the extracted column.

| bench | slow, -40 C | ff, 1.08 V, 125 C | sf, -40 C | sf, 125 C | fs, -40 C | fs, 125 C |
|---|---|---|---|---|---|---|
| col_mask: masked flips, unmasked flips | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| keeper ratio | 0.0995 | 0.0338 | 0.0683 | 0.0373 | 0.0947 | 0.0488 |
| access, whole macro: t_access_ns, errors | 2.670, 0 | 1.396, 0 | 1.756, 0 | 1.764, 0 | 2.087, 0 | 2.078, 0 |
| ctrl: LBE to LBEG at the far tile, ns | 0.325 | 0.199 | 0.255 | 0.259 | 0.250 | 0.255 |

The ctrl bench ran on the extracted end cell and 16 extracted tiles
(`signoff sim signoff/sitcrl_periphery.toml ctrl --corner CORNER [--at ...]`), about 30 CPU
seconds a run; at slow, 125 C it read 0.329 ns, the latest of all, and has its own row. These
runs were made before the tile's VDDP riser was widened, which moved the slow figure by under 1 ps.

Nothing failed there. The crossing at fs, -40 C and at slow, 125 C that the review asked for in
CI are the rows crl_fs_cold_* and crl_slow_hot_* of crl_mc, and keeper_ratio holds the four
skewed ones.

## Mismatch at the skewed corners

`make crl-mc-crossings` runs the 20 crl_mc samples at sf, -40 C and at fs, 125 C, outside CI.
Its one run, on the schematic column with the real VDDP, gave 0 flips in every sample at both,
the control write flipped one bit, WBL and RBL were opposite X on all 16 words, the far cell's
loop was open 6.660 to 6.739 ns (sf) and 6.556 to 6.621 ns (fs), and the smallest X margin was
0.529 V (sf) and 0.5252 V (fs). The two took about 84 and 80 CPU minutes.

## Planted faults

### Mask-select slip
`tests/faults/mask_select_slip.patch` exchanges SEL and SEL_N on the gates of both mux
transmission gates, in the periphery's schematic and in its drawn straps alike, so the patched
layout still matches the patched schematic in LVS. The col_mask bench at typical then gave
masked_flips = 1 and unmasked_flips = 0 (rows col_mask_masked and col_mask_unmasked miss). A
first version patched the schematic alone, and the extracted column never saw it. The slip of
the plan's example, the select taken from M alone, fails neither col_mask row, because the mux
then passes SO for the whole masked write; only crl_wbl_opposite would see it.

### Keeper length slip
`tests/faults/keeper_short.patch` draws the keeper NMOS 0.8 um long in place of 8 um, in the
periphery's schematic and in its drawn layout alike. At the minimum length the keeper would
outrun the cell, the model's fit would stop with no figure, and a crash is no catch. In a copy
with the patch, the column's DRC and LVS still pass (`signoff run signoff/sitcrl_col.toml
--only drc,lvs`), and model_access at typical gave keeper_ratio = 0.492 against 0.054 (row
model_keeper_ratio, at most 0.25, misses). signoff's own fault run (`signoff run
signoff/sitcrl.toml --only faults`) built the patched copy and gave the same 0.49163 there; its
pass over the clean project, which reruns every bench, was stopped for its cost. The model's
access moved from 1.462 to 1.798 ns and the extracted column's from 1.479 to 2.341 ns, so
access_error_pct rose to 23.2%: with a keeper this strong the current averaged over the swing
no longer stands for the real RBL edge.

### Settle count one edge short
`tests/faults/seq_settle_short.patch` sets the sequencer's last settle count to 1 in place of
2, so READY rises and the clamps release on E1. The bench runs on the flow's netlist, so the
fault's build runs the flow again on the patched RTL (about 95 s of wall time). In a copy with
the patch, seq_bench counted 328 failures in 2,448 checks (row seq_bench_failures, at most 0),
the first of them 2 ns after the S2 edge of the reset case. The clean bench on the routed netlist
counts none in 2,530 checks, in 0.06 s of Icarus CPU time. After the clean-clone run of
Simulation cost the comment above SETTLE_LAST was reworded (the bound now names the output
gates' delay in place of 1 ns), which moved the patch's context, so the patch was cut again; a
copy of the tree with it, its flow rerun and `tests/seq/run_seq_bench.sh` (outside signoff)
counted 328 failures in 2,448 checks again, and the clean tree's rebuilt sequencer netlist is
the same as that run's, with the same seq_bench and seq_flow figures.

### Word-line labels of the odd rows
`tests/faults/layout_rwl_swap.patch` brings back the slip of the first layout, the odd rows'
word-line labels mirrored twice, and LVS refuses it (RWL15 lacks an NMOS gate and has a PMOS
gate).

### Planted WWLB fault
`tests/faults/wwlb_high.patch` holds the far word's WWLB high with a kit buffer in the crl_mc
deck. A first run of it, on the first crl_mc deck at slow, gave open_ns = 0 and
control_flips = 0, but as a `[[fault]]` aimed at crl_loop_open it would have rerun all 20
mismatch samples, so it ran outside CI. The crossing runs now carry their own open-time rows
(crl_fs_cold_loop_open and crl_slow_hot_loop_open, at least 3 ns), and the fault is aimed at the
first, one nominal run. On the two-pass deck at fs, -40 C the patched copy gave open_ns = 0 and
control_flips = 0 with flips = 0 and 16 words opposite on WBL and RBL, so only the open-time and
control rows see the slip. The clean run gives 6.58 ns.

## Sequencer flow

`make all` runs `flow/seq_flow.sh run`: the sequencer's RTL through the stock OpenROAD flow on
ihp-sg13g2 with 2 cores, read by Yosys through `read_slang`, then timed on the routed layout
with its extracted wires at the slow and fast kit Liberty corners, with a 5% derate at 50 MHz.
The flow's final netlist becomes `build/seq/sitcrl_seq_routed.v` and, through
`syn/verilog_to_spice.py`, `build/netlist/sitcrl_seq.spice`; its GDS becomes
`build/layout/sitcrl_seq.gds`. The bench seq_flow runs `flow/seq_flow.sh report`, which times
the built block again and refuses one older than the RTL or the flow's files, so the figures
belong to the layout that the macro places and the flow runs once a build.

With the two-edge settle and the block's own floorplan, the build's flow gave a worst setup
slack of 14.37 ns (slow), a worst hold slack of 0.171 ns (fast) and no detailed-route
violation, in 94 s of wall time and 115 s of CPU time (92 s user, 23 s system), of which the
detailed route took 12 s. `signoff sim signoff/sitcrl.toml seq_flow` read the same figures in
2 s. The layout holds 27 cells (the flow's clock tree and one hold buffer included) and fill
cells without devices. The fill cells are not in the flow's final Verilog; the converter would
drop any cell whose kit subcircuit holds no device, and says how many it dropped.

### Platform power grid too wide for the block
With the platform's grid, the floorplan stopped with PDN-0185: its TopMetal1 straps need 40 um
and the core is 29.76 um wide. `flow/pdn.tcl` puts a TopMetal1 and TopMetal2 ring around the
core instead and runs the Metal1 rails out to it.

### Tree builder refused a protected register
With the two kit registers set dont_touch, beside the RTL's buffers and READY_N gate, the
clock tree stopped with ODB-0370: it must reconnect their CLK pins. Only the gates are
protected now; the platform's dont-use list leaves the register no other size to take.

### Protected cells left without supplies
Global connection skips a dont_touch instance (ODB-0383, a warning only), and a run with no
`global_connect` ahead of dont_touch routed and timed the block with 0 violations and the same
slacks while the kept buffers' VDD and VSS stayed open. `flow/keep_cells.tcl` joins the supplies
before it protects the cells, and `flow/seq_timing.tcl` now fails on any cell with an open
supply pin.

## Sequencer drawn

The sequencer is the flow's routed block, 27.84 um by 20.58 um (572.95 um2 in signoff's LVS,
against 600 um2 in the area budget). Its core is five rows of 54 sites from (0.96, 0.84) um, so
it keeps 0.96 um of margin at the sides and 0.84 um at the top and bottom. The Metal1 rails
join four vertical Metal4 straps 0.8 um wide (VDD at x 4.32 and 17.28 um, VSS at x 7.20 and
20.16 um), which are the block's VDD and VSS pins and run from the die's bottom edge to its
top edge. Signals are routed on Metal2 and Metal3 only, and nothing is drawn on Metal5 or above.

| edge | pins | toward |
|---|---|---|
| top | CLAMP, CLAMP_N, READY_N, HDR_N | the row slice's clamps, the column strip's Q gates and the header |
| bottom | CLK, RST_N, PD, READY | the macro's pins under the decoder |

Both groups lie between x 9.0 and 16.5 um, between the first VSS strap and the second VDD
strap. `signoff run signoff/sitcrl_periphery.toml --only drc,lvs,pex` passed on the block
(244 devices and 10 ports matched, 173.5 fF of wiring extracted).

The bench `benches/seq.sp` drives CLK, RST_N and PD through kit buffers and loads the extracted
block as in the macro: the 16 extracted clamps on CLAMP and CLAMP_N, 16 Q gates on READY_N,
the three phase gates and the pin's buffer on READY, the extracted header on HDR_N, and the
wire estimates of the top level. At slow, -40 C, CLK to READY at E2 is 1.37 ns (row
seq_clk_to_ready, at most 16 ns), READY_N falls 1.58 ns and CLAMP 1.04 ns after the same edge,
in 78 s of CPU time. The limit is the cycle less the 20% that the flow's constraints leave to
the host, which samples READY on E3, so READY is up 4.3 ns before A, D and M change and 5 ns
before RDE rises in the first access cycle.

### Wake-up settled on two edges
The sequencer now releases the clamps and raises READY on E2, the third edge that samples PD
low, where it used E3 (rtl/sitcrl_seq.sv, SETTLE_LAST = 2). The bench sequences wake the macro
in three idle cycles in place of four, the wake sequence has four idle cycles after PD falls
in place of five, and the retention run's VDD dip moved 20 ns earlier so that it keeps its place
inside DOWN; the row that read VDDP at E3 reads it at the release edge E2 and is now
wake_vddp_release, with the same limit of 0.95 x VDD. The real-number model's state table
lost S3, and its testbench expects READY on the third edge.

Before the change, on the tree with only the column, row slice and header extracted, wake at
slow (`signoff sim signoff/sitcrl.toml wake --corner slow`, with the RTL at two edges) read
VDDP at 1.0 x VDD at E2 and release to READY of 60.79 ns at -40 C and 60.76 ns at 125 C, in 536
and 539 CPU seconds, so the two-edge settle was taken. In the clean-clone run of Simulation
cost, with every leaf extracted, VDDP at E2 reads 0.9999 x VDD at fast and 1.0 x VDD at the
other four corners, and release to READY is 61.16 ns at slow, -40 C and 61.12 ns at 125 C
(80.8 ns with three edges), 0 bits changed and 0 errors in the first read at every corner. Of
the 61.16 ns, 59.7 ns are the edges (PD falls 0.3 ns after an edge) and the rest is the routed
sequencer's CLK to READY, 1.37 ns at slow, -40 C on the block alone (row seq_clk_to_ready), over
the 1 ns that the plan gave the output gates; release to READY is at most 60 ns plus that
delay, and the datasheet says so.

### Rows snapped a row height above the die edge
With a core area from (0.96, 0.84) um, initialize_floorplan moved the core's lower edge to
3.78 um (IFP-0028), one whole row height, and the core lost a row. `flow/rows.tcl` makes the
rows again from 0.84 um, a multiple of the Metal1 track pitch, and sets the core area to them.

### Pin placed under a strap's via stack
The first run of the own floorplan placed RST_N on the bottom edge at x 4.32 um, under the VDD
strap, whose via stack on the bottom row's rail reaches within 0.2 um of the edge. The detailed
router ran all 64 iterations (6.5 minutes) and left one Metal2 short of RST_N to VSS. The pin
placer does not see the stack, so `flow/io_pins.tcl` keeps both pin groups between the straps;
the route is then clean in 12 s.

### Bench names that the flow renames
The Icarus bench forced the RTL's next-state nets and the settle register, names that the
flow's netlist does not keep. The settle count is now held in two kit flops of its own names,
as the header and ready flops were, and the bench forces their D pins; the split reset release
is made by holding one register's D pin at its reset value through the edge.

### Kit buffers of the sequencer bench turned round
The first run of `benches/seq.sp` connected each kit buffer with its input and output
exchanged (the kit's pin order is X, A, VDD, VSS), so the buffers fought the PWL sources, CLK
never crossed half the supply and every measure found nothing. The deck now names the output
first, as the other decks do.

### Time step of the sequencer bench
With `.tran 10p 75n` the bench took 183 s of CPU time, as ngspice holds the largest step at the
print step. At 0.1 ns it took 39 s but gave CLK to READY 9% longer (1.474 ns against
1.350 ns). At 25 ps, the step kept, it gives 1.369 ns in 78 s, all at slow, -40 C.

## Header drawn

`layout/sitcrl_header.tcl` first drew sitcrl_header in 31.64 um by 12.73 um (403 um2, against the
250 um2 of the area budget); with its decoupling moved into the column control strip and its
switch widened to 80 um it is 11.43 um by 12.73 um (146 um2), and this section describes the
first cut. The four decoupling NMOS take 22.3 um by 11.4 um of it, and their
200 um2 of gate alone is most of the budget. The switch is twelve PMOS fingers of 5 um above the
gate drivers, in one n-well with the drivers' PMOS row. VDDP leaves on an edge 0.8 um wide on
Metal1 and Metal2 at x 30.84 to 31.64 um, from y 0.70 to 12.42 um above the cell's bottom edge,
so a strap along the column bottoms can meet it at the height of the columns' rail ends. `make picture` draws it as `layout/sitcrl_header.png`.

The schematic `xschem/sitcrl_header.sch` is drawn by hand with wires and keeps the ports
HDR_N, VDD, VDDP and VSS in that order. Two sizes changed from the earlier typed-out netlist.
The switch went from 40 um (8 fingers) to 60 um (12 fingers) for the droop row below. Each
decoupling NMOS is one 10 um finger where it was two of 5 um, at the same W and L, so that the
drawn block needs three fewer source and drain stripes.

The kit's DRC deck finds no violation, LVS matches 16 devices and 4 ports, and the extraction
holds 45.8 fF of wiring (`signoff run signoff/sitcrl_periphery.toml --only drc,lvs,pex,spec,faults`).
The project's own rule script finds 0 tie-distance and 0 wide-line-space violations. The
planted slip `tests/faults/layout_header_gate.patch` (EN on Metal2 run across the switch gate's
riser) is caught by LVS.

### Header bench

`benches/header.sp` feeds the extracted header's VDDP with 16 columns' write-driver edges at
once, twice, and then a 2 mA step for the on-resistance. The edge current comes from a run of
the extracted column outside CI at ff, 1.32 V, 125 C (D falling into an unmasked column, word
lines closed): each write driver that pulls its WBL high draws 0.26 mA peak and 28.5 fC from
VDDP in about 0.22 ns. The same run gave 38 fF of VDDP capacitance for each column (charge of a
0.1 V step, devices included), where the extraction alone has about 1.4 fF of wiring on VDDP.
The plan quoted 2.6 mA for each column's write edge. That figure was not seen here, and 16
edges of 0.26 mA (4.1 mA) are what the bench applies.

| corner | VDDP droop | droop, fraction of VDD | on-resistance |
|---|---|---|---|
| fast (ff, 1.32 V, 125 C) | 61.4 mV | 0.0465 (row header_vddp_droop, at most 0.05) | 27.4 ohm |
| typical | 69.8 mV | 0.0582 | 35.2 ohm |
| slow (ss, 1.08 V, -40 C) | 78.6 mV | 0.0728 | 46.3 ohm |

These figures come from the extracted header, in `signoff sim signoff/sitcrl_periphery.toml
header --corner CORNER` runs. The load is the fast edge current at every corner, so the
typical and slow figures overstate the droop there, and only the fast row is judged. Runs of
the extracted column outside CI gave 0.105 mA peak and 22.6 fC for each write edge at ss,
1.08 V, -40 C, and 0.116 mA and 23.4 fC at fs, 1.08 V, 125 C. Hand-run copies of the header
bench with those edges (schematic header, whose droop at fast agrees with the extracted one
within 0.1 mV) read 0.0390 and 0.0431 of VDD, so fast is the worst of the three.

The same bench at the crossings of the ranges, with the fast load throughout, read 0.0728 at
slow, -40 C, 0.0634 at ff, 1.08 V, 125 C, 0.0635 and 0.0687 at sf at -40 C and 125 C, and 0.0685
and 0.0739 at fs at -40 C and 125 C, with on-resistances from 33.8 ohm (sf, -40 C) to 48.7 ohm
(fs, 125 C). These overstate the droop in the same way and are not rows. The
droop at the header's output does not include the strap or the columns' own rails. From the
kit's extraction values (0.088 ohm a square on Metal2), a strap 2 um wide on Metal2 from this
edge to column 0's VDDP rail end adds 0.044 ohm for each um of its length, for example 1.3 ohm
over 29.4 um (the 25 um row slice and 4.4 um into the column).

The whole-macro rows (pattern, wake, standby) have not been rerun with the 60 um switch. Its
off-current at standby is 1.5 times the 40 um switch's, and it takes more gate charge from
the weak pull-down, so the VDDP ramp and the in-rush change too. col_mask at fast, which takes VDDP from the
schematic header, still reads 0 masked and 1 unmasked flips with the 60 um switch, and a VDDP
droop of 0.0237 of VDD.

CPU time in ngspice: 1.5 minutes for the three column edge runs and about 1 minute for the
header bench (three corners, six crossings, the 40 um run, the sign-off run, three switch
widths and two corner loads on the schematic header), and 0.3 minutes for col_mask at fast,
2.8 minutes in all. Magic,
KLayout and netgen are not in that sum.

### Header's far-column droop with the decoupling spread
With the decoupling moved into the control tiles, the header bench (`benches/header.sp`) loads
the extracted header with the top level's own VDDP path (subcircuit sitcrl_vddp: 2.45 ohm along
the end cell, 0.233 ohm a column along the strap, and 12.16 ohm of riser and rail up each
column), the 16 extracted tiles on the strap, 38 fF at each column's rail end and each column's
0.26 mA write edge there. A new row, header_far_droop, reads column 15's rail end. With the 60
um switch, `signoff sim signoff/sitcrl_periphery.toml header --corner fast` read 0.0439 x VDD at
the header's output and 0.0520 x VDD at column 15, over the row's 0.05; in the periphery
sign-off of the merged tree that row failed alone. The switch is now 16 fingers, 80 um: 0.0370 at
the header's output and 0.0461 at column 15 (20.4 ohm on), extracted, 58.5 s of ngspice. With
the same fast load, typical read 0.0472 and 0.0565, and slow, -40 C 0.0602 and 0.0695; those
overstate the droop as before and are not rows. The wider switch costs 30 um2 and a third more
off-current in standby. The resistor elements ran through in this bench at every corner run.

### Header droop row missed with the 40 um switch
The extracted header with the 40 um switch read 0.0568 of VDD at fast (41.7 ohm on). The
schematic header with 40, 60 and 80 um switches read 0.0568, 0.0466 and 0.0394. The switch
was widened to 60 um, the smallest of these that meets the row, to keep the area and the
standby off-current down.

### First layout failed three rules
Magic's DRC found a Metal1 notch between the PG track and the pull-down's gate pad, active
overhang under 0.23 um (Act.c) beside the 1 um pull-down where its VSS contact pad was only
0.3 um tall, and the tallest driver PMOS within 0.3 um of the n-well tie (pSD.i). The PG track
is now as tall as the pad, the contact pad matches the pull-down's width, and the tie, the VDD
rail and the switch moved up by 0.1 um.

### Wire labels named no net
In the first hand-drawn schematic the nets EN, HG, PG_p and PG were named only in the wires'
own properties, and xschem called them net1 to net4, so the NOR gates' labelled EN inputs
were a net apart from the input buffer's output. Label pins on those wires join them.

## Row slice drawn

Each row has one `sitcrl_wldrv` and one `sitcrl_wlclamp`, drawn by `layout/sitcrl_wldrv.tcl` and
`layout/sitcrl_wlclamp.tcl` at the 2.82 um row pitch. Both blocks share the VSS rail at the
bottom edge, as the cells do, and mirror with their row. The driver's top rail is VDDP and the
clamp's is VDD; each stops 0.1 um short of the shared edge. The driver's N-well is VDD, tied
inside the block and carried on a Metal2 line over the full row height. The four word lines
leave the clamp's right edge on Metal3 at the heights where column 0 takes them, and the
driver hands RE_N, WE_N, WE and RE to the clamp on the same four tracks. CLAMP and CLAMP_N
run vertically on Metal2 and join the next row by abutment. `tests/test_row_slice.py` places
the clamp against column 0 in unmirrored and mirrored rows and checks that every port box meets
its own track and no other.

Devices wider than the row allows are folded. A series pair is drawn as two stacks of half
width in parallel, and the schematics show the same two stacks, so LVS compares like with like.
The clamp's sizes differ from the earlier typed-out schematic: WWLB and RWLB NANDs have 1.5 um
PMOS and series NMOS stacks of 0.4 um, and the WWL and RWL NORs have 0.3 um NMOS, for the skew
below.

| block | width | height | area at the row pitch | signoff area figure |
|---|---|---|---|---|
| sitcrl_wldrv | 12.5 um | 2.82 um | 35.3 um2 | 44.25 um2 |
| sitcrl_wlclamp | 12.5 um | 2.82 um | 35.3 um2 | 44.25 um2 |

The two blocks together are 25.0 um wide, which is the row slice width budget exactly. The
signoff area figure includes the rails, ties and N-well that overhang the row edges.

`signoff run signoff/sitcrl_periphery.toml --only drc,lvs,pex` finds no DRC error, an LVS match
and a clean extraction for both blocks. With the header merged, `signoff run
signoff/sitcrl_periphery.toml` ended SIGNOFF PASS for the three blocks (a run of the merged
tree on this machine, before the clean-clone CI). The own rules benches find 0 LU.b violations and 0 wide-line spacing violations on
either block. The planted fault `layout_clamp_port_swap` (the clamp's WWL and WWLB labels
exchanged) is caught by LVS.

The bench `row_slice` drives one extracted driver and clamp from the decoder's NAND3 in the
write-cycle phase timing, with VDDP at VDD and the clamps released. Each word line runs through
16 Metal3 sections of 1.99 ohm with the per-column line capacitance of the extracted column
(`build/stim/line_loads.inc`: 2.692 fF WWL, 2.960 fF WWLB, 1.888 fF RWL, 1.914 fF RWLB).

| figure at the far column, slow, extracted row slice | value | limit |
|---|---|---|
| WWL and WWLB skew at the 90% points, loop opening | 42.2 ps | 50 ps |
| WWL and WWLB skew at the 90% points, release | 14.1 ps | 50 ps |
| WWL rise and fall, 10-90 | 578 ps, 812 ps | reported |
| WWLB fall and rise, 10-90 | 621 ps, 331 ps | reported |
| RWL rise and fall, 10-90 | 418 ps, 591 ps | reported |
| RWLB fall and rise, 10-90 | 411 ps, 223 ps | reported |

These figures come from `signoff run signoff/sitcrl_periphery.toml` on the merged tree, on the
extracted layout. While sizing, the bench ran with stand-in capacitances of 2.3, 2.56, 1.9 and
1.94 fF a column and gave 41.8 ps and 20.7 ps at slow; with those stand-ins it gave 3.9 ps
(opening) and 2.0 ps (release) at typical, and 59.9 ps and 11.1 ps at fast, 125 C. The fast opening is over 50 ps, but
the budget states the skew at slow only, so no row judges it.

With the resized clamp schematic, the column benches that instantiate the row slice still pass
at slow: col_mask gives 0 masked and 1 unmasked flip, and crl_mc (nominal, no mismatch samples)
gives 0 flips, 16 words with RBL opposite, a loop open time of 6.53 ns at -40 C and 6.47 ns at
125 C, and an X margin of 0.533 V. These runs took 22.6 s (col_mask) and 283 s (crl_mc, both
temperatures) of ngspice analysis time. The 20-sample mismatch runs were not rerun.

The eight row slice runs (five extracted, three schematic while sizing) took 35 s of ngspice
analysis time together, 2.4 s to 5.9 s each. The own rules benches and the DRC, LVS and
extraction runs took seconds each.

### WWL and WWLB skew at slow
With the sizes of the typed-out schematic (WWLB NAND with 1.2 um series NMOS and 1.2 um PMOS),
the extracted row slice opened the loop with 191.5 ps of skew at slow, because WWLB fell well
ahead of the series-PMOS WWL rise. With the NAND's series NMOS stacks at 0.4 um each and its
PMOS at 1.5 um the opening came to 26.6 ps, but the release missed at 58.1 ps, because WWL fell
through its 0.6 um parallel NMOS before WWLB rose. Each NOR input now has one 0.3 um NMOS
finger, which gives 41.8 ps at the opening and 20.7 ps at the release. RWL shares the NOR's
layout, so its fall is slower too (594 ps); the read ends with RDE at 19 ns, far from any
other phase.

### Via cuts read as one array
The first driver layout passed Magic's DRC and matched in Magic's own extraction, yet LVS from
the GDS joined WE with the D node of the write select. The two via2 cuts stood 0.22 um apart,
and Magic reading the GDS took them as one via array. The WE via now stands 0.26 um from D's.

### pSD area of the ties
KLayout's deck refused the substrate ties (pSD.k, 0.25 um2 minimum area). The ties are now
0.5 um by 0.5 um.

## Row decoder drawn

`layout/sitcrl_rowdec.tcl` draws the decoder from three Magic subcells, each drawn once and
placed: a NAND3, a NAND2 and a three-finger inverter. Each of the 16 word rows holds a read and
a write NAND3 at the 2.82 um row pitch, mirrored on odd rows as the row slice is; RSEL_N leaves
on Metal3 at y 0.44 um and WSEL_N at y 1.05 um, the heights at which `sitcrl_wldrv` takes
them. Six rows below row 0 hold the two 2-to-4 predecoders and the address complements. P0 to
P3, Q0 to Q3, RDEG, WREG, VDD, VSS and VDDP run up the block on vertical Metal2 lines. The word
rows are 11.96 um wide; the predecoder rows are 17.9 um wide and 17.2 um tall, so the block's
bounding box is 17.9 um by 62.6 um (1,120.5 um2) and its two parts take 847.5 um2.

The schematic `xschem/sitcrl_rowdec.sch` is drawn at gate level by hand: one NAND3, one NAND2
and one inverter symbol of the decoder's own (`sitcrl_rowdec_nand3`, `_nand2`, `_inv`), placed
as bus instances. The transistor-level grid that `xschem/generate.py` typed out, with its
estimated 9 fF a predecode line, is gone with its writer; the lines are drawn now. Sizes: NAND3
0.6 um NMOS in a stack of three with the enable at the top of the stack and 0.3 um PMOS; NAND2
0.6 um NMOS and 0.7 um PMOS; inverter 1.8 um NMOS and 2.1 um PMOS in three fingers.

The bench `benches/rowdec.sp` drives the extracted decoder into 16 extracted word-line drivers
with both enables high, and steps the address through 0, 5, 10, ... 11, 0, so that both
predecoders change at every step and every word is selected and released once. Row
rowdec_select_ns holds AB 50% to the slowest select 50% to the architecture's 0.6 ns, its budget
for the address pins to the predecoded lines, which the select is stricter than; row
rowdec_wrong_selects counts selects that move when they should not, at every corner.

| corner (extracted) | address to select | predecoded lines settled | wrong selects | CPU |
|---|---|---|---|---|
| slow (ss, 1.08 V, -40 C) | 0.577 ns | 0.395 ns | 0 | 53.0 s |
| typical | 0.349 ns | 0.241 ns | 0 | 56.6 s |
| fast | 0.255 ns | 0.176 ns | 0 | 63.2 s |
| sf | 0.463 ns | 0.310 ns | 0 | 58.7 s |
| fs | 0.447 ns | 0.316 ns | 0 | 53.8 s |

Outside CI, at the crossings of the ranges (`signoff sim ... rowdec --at`): 0.569 ns at slow,
125 C, 0.359 ns at ff, 1.08 V, 0.458 ns at sf, 125 C and 0.449 ns at fs, -40 C, 43.6 to 52.2 CPU
seconds each. The bench steps at 20 ps: at slow, -40 C, 5 ps gave 0.575 ns in 154.8 CPU
seconds against 0.577 ns in 51.9. The 23 ps of margin at slow is small; the enable-to-select
delay was not run on the decoder alone, and the whole-macro access row holds it.

### Decoder's VDDP rails not joined
The first LVS found VDDP short of 112 PMOS sources: each mirrored pair of rows had its own
Metal1 VDDP rail, and nothing joined the pairs. Metal2 VSS and VDDP lines now run up the block
with a via on every rail.

### Decoder's first DRC
A WSEL_N stub of 0.122 um2 broke the Metal3 minimum area (M3.d); it is now 0.38 um tall, as the
driver's WE stub is. The vias on the first and last rails lacked Metal2 end enclosure (M2.c1);
the Metal2 lines now run 0.15 um past both end rails.

### Decoder's first sizing missed its budget
With a single-finger inverter of 0.6 um and 0.7 um, a 0.3 um NAND2 PMOS and the lines 0.42 um
apart, the decoder took 1.007 ns from address to select at slow, the predecoded lines 0.69 ns of
it: four stages through the complement, and 18 to 31 fF of wire on each line. A three-finger
inverter, a 0.7 um NAND2 PMOS and lines 0.63 um apart (15 to 26 fF) brought it to 0.575 ns.

## Column control strip drawn

The strip is two leaves, so that the strap's resistance can stand between the columns in the
top level while extraction is capacitance only: `sitcrl_ctrl_col`, one column's tile, 4.525 um
by 9.3 um, placed 16 times under the columns by abutment, and `sitcrl_ctrl`, the end cell, 47.64
um by 9.3 um, left of tile 0 under the decoder. Each tile holds the column's D and M buffers, its
share of the VDDP decoupling (two NMOS of W 3.7 um and L 1.7 um, 12.6 um2 of gate, about 190
fF), the VDDP strap on Metal3 2 um wide, LBEG and READY_N on Metal3, VDD and VSS on Metal4, and
Q passing down on Metal2; DB, MB, LBEG, READY_N and Q meet the column's bottom ports, and a
VDDP riser (0.3 um of Metal1 and Metal2 side by side, then 0.16 um of Metal1 into the column's
empty lane) meets the column's rail at its lower end. The end cell holds the three phase gates
(LBEG with eight inverter units behind two NAND2 in parallel) and the four address buffers. Both
are drawn from one inverter and one NAND2 subcell (`layout/sitcrl_ctrl_gates.tcl`), and their
schematics at gate level from the matching symbols.

The header's four decoupling NMOS (3 pF) moved into the tiles (16 x 190 fF, 3.0 pF), and the
header shrank from 403 um2 to 115 um2, and then grew to 146 um2 with a wider switch (Header's
far-column droop with the decoupling spread). The bench ctrl (extracted end cell and 16 extracted
tiles, each tile's LBEG and READY_N loaded with one column's input load read from the extracted
column by `sitcrl_sim/port_loads.py`) gives LBE to LBEG at the far tile of 0.326 ns at slow,
-40 C and 0.330 ns at slow, 125 C (rows ctrl_lbeg_ns and ctrl_lbeg_hot_ns, limit 0.4 ns), about
30 CPU seconds a run. The strip takes 1,116 um2 (16 x 42.1 um2 and 443.1 um2), over the 700 um2
that the plan gave it.

## Stage-two budgets with every leaf drawn

From the clean-clone run of Simulation cost and `layout/plot_floorplan.py`:

| budget | target | now |
|---|---|---|
| macro area | 8,500 um2 | the leaves' pitch boxes add up to 8,203 um2; side by side as the floorplan places them, their bounding box is 137.4 um by 70.0 um, 9,612 um2, and the decoder's predecoder rows overlap the control end cell by 2.03 um |
| row slice width | 25 um | 25.0 um |
| decoder and row slice | about 1,400 um2 | 1,976 um2 (decoder 848, row slice 1,128) |
| control strip with the spread decoupling | 700 um2 | 1,116 um2 |
| header | 250 um2 | 146 um2 |
| sequencer | 600 um2 | 573 um2 |
| VDDP droop at the farthest column, fast | 5% of VDD | 3.6% in pattern (the path applied to column 15's current); 4.6% on the header's bench with the path as resistors |
| WWL and WWLB skew at the far column, slow | 50 ps | 42.2 ps (row_slice) |
| address to the predecoded lines, slow | 0.6 ns | 0.395 ns to the lines, 0.577 ns to the select, on the decoder alone |
| LBE pin to LBEG at the far column, slow | 0.4 ns | 0.326 ns at -40 C, 0.330 ns at 125 C |
| read access RDE 50% to Q 50%, whole macro, slow | 3.5 ns | 3.96 ns at -40 C, 3.93 ns at 125 C (3.76 and 3.77 ns before the decoder, control strip and sequencer were extracted) |
| CPU time of the whole sign-off | 180 min scaled | 255.5 |

The read access from RDE misses its 3.5 ns target by 0.46 ns; no row holds it (the locked row
is RWL to Q, 2.91 ns against 5 ns), and it was not worked on in this issue. The area misses are
the decoder's wide predecoder rows, the control tiles' 9.3 um height, set by the well tie above
the VDDP rail, and the end cell; the packing of the whole macro comes with its assembly.

## Word-line loads and CPU cuts

### Column benches loaded their word lines a third too lightly
crl_mc and col_mask put a fixed 22 fF on each word line ("13 fF of wire as in the top level"),
and col_access 19 fF on each read line, but the line's wire lies inside the 16 columns, not in
the top level. `make stim` now runs `signoff extract` on the drawn column and
`sitcrl_sim/line_loads.py` on its netlist, and writes `build/stim/line_loads.inc`: one
column's share of each line (every extracted capacitor on the net, far plate to ground, plus
the gate capacitance of the cell transistors on it, W (L / toxo + 2 lov / toxovo) x eps from
the kit's typical sg13_lv cards, the heaviest of the 16 rows) as `c_wwl_col` to `c_rwlb_col`,
and 15 times that as `c_wwl_line` to `c_rwlb_line`, which the three column decks put on each
line beside their own extracted column. One column holds 2.69 fF on WWL (1.87 fF wire, two
gates 0.82 fF), 2.96 on WWLB, 1.89 on RWL and 1.91 on RWLB, so a line of the macro carries
43, 47, 30 and 31 fF, where the benches had 25 (crl_mc) and 19 (col_access). WWL and WWLB come
out above the review's 37 and 41 fF because the 0.70 fF between WWL and WWLB of a row counts
on both lines.

crl_mc, nominal column (no mismatch sample), extracted column, `signoff sim ... crl_mc --samples
0`; before is the deck with 22 fF, after the deck with the extracted loads:

| corner | flips, control, WBL and RBL opposite | open time, ns | X margin, V | VDDP droop | CPU minutes |
|---|---|---|---|---|---|
| slow, -40 C, before | 0, 1, 16, 16 | 6.5549 | 0.5298 | 0.0257 | 3.9 |
| slow, -40 C, after | 0, 1, 16, 16 | 6.3143 | 0.5345 | 0.0257 | 3.7 |
| slow, 125 C, before | 0, 1, 16, 16 | 6.4737 | 0.5290 | 0.0279 | 3.5 |
| slow, 125 C, after | 0, 1, 16, 16 | 6.2632 | 0.5341 | 0.0279 | 3.4 |
| sf, -40 C, before | 0, 1, 16, 16 | 6.6606 | 0.5326 | 0.0268 | 3.7 |
| sf, -40 C, after | 0, 1, 16, 16 | 6.4881 | 0.5357 | 0.0268 | 3.5 |
| fs, 125 C, before | 0, 1, 16, 16 | 6.5649 | 0.5263 | 0.0278 | 3.1 |
| fs, 125 C, after | 0, 1, 16, 16 | 6.3854 | 0.5321 | 0.0278 | 3.4 |

The heavier lines take 0.17 to 0.24 ns (3 to 4%) off the far cell's open time and leave every
row met (at least 3 ns, no flips, one control flip, 16 words opposite). At fs, -40 C, the row
crl_fs_cold_*, the new deck gives 0 flips, 1 control flip, 16 and 16 words opposite, 6.3283 ns
and 0.5331 V (the last recorded clean run gave 6.58 ns); the planted WWLB fault, its patch
moved onto the new deck, gives open_ns = 0 and control_flips = 0 there in a patched copy, so
crl_fs_cold_loop_open still sees it. The 20 mismatch samples
at slow were not rerun with the new loads. col_access at slow on the extracted column alone
(column configuration) now gives 2.7502 ns at -40 C and 2.7532 ns at 125 C, against the
review's 2.724 and 2.727 ns on 19 fF, with read_flips = 0; col_mask at typical gives 0 masked
and 1 unmasked flip.

### col_access could not fail on its flips
The deck counted the stored bits after its reads with `meas ... find` and `if`, and printed
read_flips = 0 when the vectors were not there. It now writes the four cell nodes with
`wrdata`, and `column_post col_access` counts the flips, under the flat or the schematic name,
and stops on a missing file, a missing vector, a run that ends early or a node between levels.

### Attempts toward the 180-minute budget

The last whole sign-off spent 243 CPU minutes, with pattern at typical taking 27.6 on this
machine; scaled to a pattern of 21 minutes that is 185, 5 over the budget. A pattern at typical
run on this branch (`signoff sim signoff/sitcrl.toml pattern --corner typical`, extracted
column, deck unchanged) took 24.6 CPU minutes and gave 0 errors, 102.15 uW, a loop-back settle
of 0.7797 ns and a droop of 0.0418 x VDD, so a pattern's CPU time still moves by 10% or more
from run to run here. The extracted word-line loads above left crl_mc's CPU time within that
spread (3.7 against 3.9 minutes at slow, -40 C; 3.4 against 3.1 at fs, 125 C).

1. crl_mc's 15 stand-in peripheries as two groups (tried, not taken). The 8 side columns with
   D high and the 7 with D low see the same nets and stimulus, so each group was made one
   periphery with m = 8 or m = 7 on every kit transistor (the kit's MOS subcircuits pass m to
   the model's multiplier: one NMOS with m = 8 drew exactly 8 times the current of one with
   m = 1 in a DC check), its bit-line and Q loads times 8 or 7. The netlist was written from the
   periphery's schematic at build time. At slow, -40 C (nominal, extracted loads) it took 177 s
   against 220 s (20% less), and at slow, 125 C 160 s against 203 s (21% less), with the same
   bits (0 flips, 1 control flip, 16 and 16 words opposite) and the same open time (6.3143 and
   6.2632 ns) and X margin (0.5345 and 0.5341 V) to the last digit. The VDDP droop, printed
   beside them, was 0.0276 against 0.0257 x VDD at -40 C and 0.0292 against 0.0279 at 125 C:
   7% and 5% apart, over the 2% that a cut may move a figure. VDDP in the two runs agrees
   within 1 mV except at the sharp dip 0.2 ns after an LBE rise (32.7 ns). Both decks were then
   run at slow, -40 C with a 0.05 ns largest step (scratch copies outside the project): the same
   bits, open time 6.3033 ns and X margin 0.5347 V in both, droop 0.02697 (15 peripheries)
   against 0.02762 x VDD (groups), 2.4% apart, in 366 s against 239 s. With 15 peripheries the
   0.2 ns step reads the dip 4.5% shallow (0.02575), the groups 0.3% (0.02755), so most of the
   first gap was the step, but 0.65 mV (2.4%) remains, with the groups on the heavy side. The
   cut is not taken while a figure moves by more than 2%.
2. `method=trap` on the decode deck (made later, for decode's stop rather than for time). The
   trial recorded under "Simulation cost" (12% less on a shortened pattern at slow, -40 C, same
   bits, power 1.0% and settle 0.9% off) was on the pattern deck. The decode deck got its own
   cross-check at slow, -40 C when gear stopped it (Decode stopped with the extracted row
   slice): the same bits and word-line flags, 1692 against 1949 CPU seconds on trap (13% less,
   seven runs at once). That is about 2.5 of decode's 18.8 minutes, far from the budget's gap.
3. decode's 36 cycles (none cut). Four cycles wake the macro (READY rises on the fourth edge),
   16 writes put a word of its own at every address with one lone mask bit each, and 16 reads
   bring every word back through the pins; each write and each read is also one access of the
   word-line row. Dropping any of them leaves an address unwritten, unread or a mask bit
   untested. A later cut could read each row's old word at Q during its own write cycle (the
   masked loop-back opens RWL there) and compare the written words in the cells at the end,
   which would replace the 16 read cycles; it changes what decode_errors reads and needs its
   own runs.
4. Start order (not made). signoff's configuration has no key for the order in which runs
   start (`signoff help settings`), and the order of the `[[bench]]` entries changes no CPU
   time, which is what this budget counts.

5. `method=trap` on the pattern deck (tried, not taken). The whole pattern at slow, -40 C, on
   the merged tree with the extracted row slice and header, once with the deck's gear and once
   with trap (`signoff sim signoff/sitcrl.toml pattern --corner slow`, the trap deck in a scratch
   worktree): 26.2 against 29.5 CPU minutes (11% less), 0 errors in both, power 81.36 against
   81.18 uW (0.2%), droop at column 15 0.02648 against 0.02661 x VDD (0.5%), but loop-back
   settle 1.2176 against 1.2881 ns, 5.5% apart. The shortened 10-cycle trial recorded under
   "Simulation cost" had moved the settle by 0.9%; on the whole pattern trap moves it by more
   than the 2% a cut may, so the deck keeps gear.

Before the extracted row slice and header, the sign-off stood at about 243 CPU minutes, 185
scaled. The latest clean-clone run, with them and with the extracted word-line loads, came to
235.8 scaled for all three configurations (Simulation cost), so the budget stays pending.
The grouped peripheries of attempt 1 would take about a fifth off crl_mc, about 16 of its 80
scaled minutes, if its droop figure can be shown to agree; that alone does not reach 180.

CPU spent on this work, all with one ngspice thread (`python3 -m sitcrl_sim.cpu_time` on each
run folder): crl_mc nominal runs 51.9 minutes (before, after, fs at -40 C clean and with the
planted fault, the grouped trial and the two 0.05 ns runs), one pattern at typical 24.6,
col_access and col_mask under 1.
