Design review
=============

The plan of sitcrl was reviewed before design work by reading it against the specification,
the limits and the reference paper, working concrete cases by hand. A second reading of the
plan and the specification added cases C1 to C3. Nothing in either reading was simulated. The
first landed design was then read again with a few small decks of the reviewer's own and reruns
of three benches, which added R13 to R20. The complete design was read by one reviewer with
reruns of col_access and access at slow, and the stage-two plan against the drawn column, the
top level and the sequencer's flow; those readings added R21 to R28. The table keeps each finding, its severity, the fix
taken into the design, and the test or run that covers it. Where that test or run is not built
yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A drawn column judged only in the models configuration gets no DRC or LVS.
     - Breaks the drawn-block check
     - The column gets a configuration of kind analog with one row of its own, and its layout
       key in the macro configuration.
     - ``signoff/sitcrl_col.toml`` (DRC, LVS, extraction, row column_read_access); the
       ``[[cell]]`` entry of sitcrl_col in ``signoff/sitcrl.toml``.
   * - R2
     - A masked write whose pin data equals the stored bit passes even if the mask does nothing.
     - A binding row can pass untested
     - Every masked test drives D = X, opposite to the stored bit.
     - ``crl_mc.wbl_opposite_words`` (row crl_wbl_opposite, 16 in each polarity pass). The
       planted mask-select slip (``tests/faults/mask_select_slip.patch``) fails row
       col_mask_masked.
   * - R3
     - Q driven from VDDP floats in power-down and during wake-up.
     - Breaks a mode
     - Q = NOR(SO_N, READY_N) on VDD in sitcrl_colper.
     - ``wake.q_max_ready_low_frac`` (row wake_q_low).
   * - R4
     - The model's access interval and currents differ from the measured interval.
     - Breaks model_access
     - The model spans RWL 50% to Q 50% and uses the measured trip point and net read current.
     - ``model_access.access_error_pct`` at typical (locked row model_access), and at slow and
       fast (row model_access_corners).
   * - R5
     - The loop-back window between LBE and WRE is 2.0 ns, not the 8 ns first assumed.
     - Costs margin
     - Phase table and budget use the 2.0 ns window.
     - ``pattern.lbe_settle_ns`` at every corner (row loopback_settle).
   * - R6
     - VDDP keeps its charge for microseconds after the header turns off, so wake and standby
       runs judge a periphery that never lost power, and a VDD dip forward-biases VDDP sources.
     - Breaks wake, standby and retention rows
     - Break-before-make VDDP pull-down in sitcrl_header; slow header turn-on.
     - ``wake.vddp_e0_frac``, ``wake.vddp_release_frac`` (VDDP at E2, the release edge since
       the settle takes two edges), ``wake.header_peak_ma``, ``standby.vddp_200ns_frac`` (rows
       wake_vddp_e0, wake_vddp_release, standby_vddp_200ns).
   * - R7
     - The CI budget counted 5 whole-macro runs where the rows need 16, plus 20 column samples
       and the fault reruns.
     - Breaks CI
     - KLU, gear and rshunt for whole-macro transients; only pattern writes through the pins;
       other decks start from ``.ic`` and run only their cycles.
     - CPU time of each whole-macro bench and the wall time of the whole run in the design
       notes; the default-solver cross-check of one pattern corner.
   * - R8
     - A one-cycle PD pulse made the header turn off on the edge that is also E0.
     - Breaks wake_time
     - Every state other than UP counts an edge with PD = 0 toward the settle; the header turns
       off only on a PD = 1 edge after ISO.
     - ``wake.t_ready_ns`` at slow, -40 C and 125 C; seq_bench's one-cycle PD pulse in every
       state and PD raised again during the settle (row seq_bench_failures).
   * - R9
     - crl_mc reports zero flips even if the far cell's loop never opens.
     - A binding row can pass untested
     - crl_mc reports the shortest full-open time of the far cell's loop and adds one unmasked
       control write with D = X; word lines come through sitcrl_wldrv and sitcrl_wlclamp.
     - ``crl_mc.open_ns`` and ``crl_mc.control_flips`` (rows crl_loop_open,
       crl_control_write, and crl_fs_cold_loop_open and crl_slow_hot_loop_open on the crossing
       runs). The fault wwlb_high holds the far word's WWLB high in a copy of the deck and must
       fail crl_fs_cold_loop_open.
   * - R10
     - Inner nets probed by the benches are labelled only inside sitcrl_cell, so a layout fault
       voids its run.
     - Breaks CI
     - Every probed net is labelled in the column's top cell under its schematic name.
     - Labels ``xcellK_X``, ``xcellK_Y``, ``RBL``, ``WBL`` and ``xper_SO`` in the drawn top
       cell; the planted label slip (``tests/faults/layout_rwl_swap.patch``) is caught by LVS.
   * - R11
     - The long-L keeper is strongest cold, so its ratio to the cell's read current rises at fs,
       -40 C.
     - Costs margin
     - Keeper sized at sf and fs, each at -40 C and 125 C.
     - ``keeper.ratio`` at sf and fs, each at -40 C and 125 C (row keeper_ratio, at most 0.25).
   * - R12
     - At power-down READY reaches its pin before READY_N reaches the Q gates.
     - Breaks the plan's own Q figure
     - Q is judged from 1 ns after READY falls; READY_N is buffered ahead of the READY pin.
     - ``wake.q_low_settle_ns`` beside ``wake.q_max_ready_low_frac``.
   * - R13
     - No bench probes WWLB or RWLB, so a word line that sags in an unselected row while the
       periphery is down is seen only if a cell flips within the run.
     - A binding row can pass untested
     - Wake, standby and retention save all 64 word lines; decode checks all four lines of
       every row in every cycle.
     - ``wl_excursion_frac`` of wake, standby and retention (rows wake_wordlines,
       wake_wordlines_hot, standby_wordlines, retention_wordlines, at most 0.1 x VDD);
       ``decode.wordline_errors``.
   * - R14
     - crl_mc fed the column periphery and the word-line drivers from an ideal VDDP.
     - A binding row is judged on a supply the macro does not have
     - crl_mc takes VDDP from sitcrl_header with its decoupling, the VDDP wire and 15 more
       peripheries whose write drivers switch at LBE; the pattern saves VDDP.
     - ``crl_mc.vddp_droop_frac``; ``pattern.vddp_droop_frac`` (row pattern_vddp_droop, at most
       0.05 at every corner).
   * - R15
     - No CI run combines the strongest keeper (fs, -40 C) or the weakest cell pull-up (slow,
       125 C) with a masked write.
     - Costs margin at the crossings
     - Nominal crl_mc runs at both crossings.
     - Rows crl_fs_cold_flips, crl_fs_cold_rbl_opposite, crl_slow_hot_flips,
       crl_slow_hot_rbl_opposite.
   * - R16
     - Standby was run on a checkerboard, and its VDDP row could not fail.
     - A binding row is judged on mild data
     - X = 1 in every cell; VDDP judged 200 ns after HDR_N rises.
     - ``standby.i_standby_ua`` on that data; row standby_vddp_200ns.
   * - R17
     - Most nets between blocks carried no wire load.
     - Access and loop-back judged a little fast
     - Every net of the top level has an estimated capacitor from its length.
     - ``spice/sitcrl.spice``; pattern and access rerun with the loads.
   * - R18
     - A 2 ns largest step flipped a cell with closed word lines at slow, -40 C.
     - A false failure or an unsafe speed-up
     - Every whole-macro and column transient keeps the 0.2 ns largest step; any change of
       step, tolerance or solver is cross-checked at slow, -40 C.
     - Cross-check runs in the design notes.
   * - R19
     - The whole sign-off takes more CPU time than a 2-core machine can spend inside CI's
       120 minutes.
     - Breaks CI on a smaller machine
     - Cycle and saved-node cuts; solver and tolerance trials, each cross-checked.
     - Not met: 243 CPU minutes against 200 in the last whole run, recorded in the design notes
       (``signoff/pending``, cpu_budget).
   * - R20
     - Q shows the keeper's last state as READY rises and holds the last read between reads.
     - A user guide that misstates the outputs
     - The README states the keeper's ratio, and the datasheet states what Q shows after READY
       rises, between reads and during a write.
     - The datasheet's pin section and timing table; the column plot at slow shows Q during a
       read and a write.
   * - R21
     - The model took t_sense and t_out from a transient of the same column, rows and data as
       the read it is compared with, so a bit-line or keeper fit off by 30% still passed.
     - The model row judges less than it claims
     - t_sense and t_out from a sense-stage run apart from the compared read, RBL driven by a
       source along the model's own trajectory with the keeper and the extracted SO and Q
       loads; the bit-line term integrated as C dV / (I_read(V) - I_keep(V)) over the DC
       curves; a Miller term C_miller x VDD / 2 / I_trip from an AC run of SO onto RBL.
     - model_access at typical, slow and fast (rows model_access, model_access_corners),
       the errors in the design notes (Model's sense delay taken from the compared read); the
       planted keeper fault (``tests/faults/keeper_short.patch``) fails row model_keeper_ratio.
   * - R22
     - Both sequencer registers power up in any code when RST_N is high while VDD rises; the
       code ready_q = 1, header_on = 0 released the clamps and raised READY with VDDP at 0.
     - Breaks a mode (power-up without reset)
     - CLAMP, CLAMP_N, READY and READY_N decode ready_q AND header_on; an edge with PD low and
       the header off starts a fresh settle; the datasheet asks for RST_N low while VDD rises.
     - seq_bench case "every register code without reset" (16 codes, PD low and high), with
       watchers on CLAMP and READY while HDR_N is high and on the settle count; the transistor
       run ``make seq-powerup`` outside CI, in the design notes (Clamps released by a power-up
       code).
   * - R23
     - The column benches loaded each word line with 22 fF, a third lighter than the macro's.
     - A binding row judged on a lighter load
     - ``sitcrl_sim/line_loads.py`` reads each line's wire and gate capacitance from the
       extracted column; crl_mc, col_mask, col_access and model_access load each line with 15
       times that column's share.
     - crl_mc figures before and after, in the design notes (Word-line loads and CPU cuts).
   * - R24
     - The sequencer's flow draws a TopMetal ring on a die 6.6 times its area budget.
     - Breaks the area budget and the abstract
     - Its own floorplan with a small core, no ring, routing no higher than Metal3.
     - ``flow/config.mk``, ``flow/pdn.tcl``, ``flow/rows.tcl`` and ``flow/io_pins.tcl``: a
       27.84 um by 20.58 um block (572.95 um2) with about 1 um of margin, Metal1 followpins
       joined to four vertical Metal4 straps, routing on Metal2 and Metal3, fill cells without
       devices. Its DRC, LVS and extraction, and the row seq_clk_to_ready on the extracted
       block, in the periphery configuration; its area in the README.
   * - R25
     - Signal pins under a whole-box obstruction and power on horizontal Metal5 would leave a
       chip flow no access to the macro.
     - The macro cannot be connected in a chip flow
     - Pins on Metal2 with the obstruction cut back, VDD and VSS on vertical Metal4 straps.
     - Not yet built: the macro's abstract comes with its assembly (``signoff/pending``, R25).
   * - R26
     - Each column's 160 nm Metal1 VDDP rail (about 8.4 ohm) and the strap from the header never
       reached a simulation, because extraction is capacitance only.
     - Costs droop and loop-back margin in silicon while CI passes
     - The strap, each tile's riser and each column's rail, computed from their drawn widths and
       lengths (``sitcrl_sim/vddp_path.py``); the decoupling spread under the columns, about 190
       fF in each column control tile on the strap; the droop rows read the farthest column's
       write driver. Resistor elements in the whole-macro runs stopped ngspice, so there each
       column hangs on a 0 V source and the path's drop is applied to its recorded current.
     - The header's bench (``spice/sitcrl_vddp.spice``: the path as resistors, with the 16
       extracted tiles on the strap) and its rows header_vddp_droop and header_far_droop at
       fast in the periphery configuration; row pattern_vddp_droop at every corner, read at
       column 15's far end as V(VDDP) minus 18.11 ohm times column 15's current. Partly built
       (``signoff/pending``, R26): in the whole-macro runs the drop's feedback on the columns'
       timing and the strap current that the tiles share are not simulated.
   * - R27
     - The flow's routed sequencer differs from the Yosys netlist that the runs simulate.
     - Breaks the macro's LVS
     - One sequencer netlist, the flow's final one, simulated and compared.
     - ``make all`` runs the flow once; its final netlist, converted to SPICE over the kit's
       cells by ``syn/verilog_to_spice.py``, is what seq_bench, every whole-macro run and the
       sequencer's LVS in the periphery configuration use, and its routed GDS is the drawn
       leaf.
   * - R28
     - A 180 CPU-minute target lies under a sign-off that spent 243.
     - The budget as written cannot be met
     - Structural cuts before solver settings, each cross-checked at slow, -40 C; the budget
       stays a hard target.
     - The CPU sum of the clean-clone run in the design notes (Simulation cost); cpu_budget in
       ``signoff/pending`` while over.
   * - C1
     - A decoder that ignores A[3:1], two same-parity rows that open together, or swapped mask
       bits all pass the checkerboard, whose even and odd words are alike.
     - A binding row can pass untested
     - A run with a word of its own at each address and each mask bit set alone, with every
       word line checked in every access.
     - decode bench at typical (rows decode_errors, decode_wordlines), on trap since gear
       stopped it with the extracted row slice (design notes, Decode stopped with the
       extracted row slice).
   * - C2
     - With every word seeded at one value, a cell too weak to drive RBL passes crl_mc, since
       the keeper already holds the right level.
     - A binding row can pass untested
     - X alternates from word to word, both polarities of that pattern are run, and RBL must be
       opposite X before RWL opens on all 16 words.
     - ``crl_mc.rbl_opposite_words`` (row crl_rbl_opposite).
   * - C3
     - A user who stops the clock as soon as READY falls leaves the macro in ISO with VDDP up.
     - Breaks a mode
     - The pin description in the README requires two rising CLK edges with PD high before the
       clock stops; the datasheet, when written, must say the same.
     - The standby bench stops CLK after exactly two such edges.
