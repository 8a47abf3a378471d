# Design notes

Each note gives a failure met while designing sitcrl, its cause and its fix. Figures name the
run that made them; all come from the schematic (no block is drawn yet).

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

## Benches and simulation

### Initial conditions on a missing node are only a warning
ngspice prints "IC on non-existent node ... ignored" and goes on. In a first probe the cell's
X and Y were subcircuit ports, so the `.ic` was dropped silently. X and Y are internal nets of
sitcrl_cell, and every bench that starts from `.ic` compares the stored bits at its end, so a
dropped `.ic` shows as bit errors.

### Looser tolerances stop the sequencer on a time step
The access deck at typical with `reltol=1e-3` and a 1 ns print step stopped with "timestep too
small" at a sequencer node 47 ns into the run. With `reltol=1e-4` and a 0.2 ns step it runs.
`reltol=1e-3` alone ran and gave 0.976 ns where `reltol=1e-4` gave 1.005 ns, so the
whole-macro decks keep `reltol=1e-4`.
