Design review
=============

The plan of sitcrl was reviewed before design work by reading it against the specification,
the limits and the reference paper, working concrete cases by hand. A second reading of the
plan and the specification added cases C1 to C3. Nothing in either reading was simulated. The
first landed design was then read again with a few small decks of the reviewer's own and reruns
of three benches, which added R13 to R20. The table keeps each finding, its severity, the fix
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
     - ``wake.vddp_e0_frac``, ``wake.vddp_e3_frac``, ``wake.header_peak_ma``,
       ``standby.vddp_200ns_frac`` (rows wake_vddp_e0, wake_vddp_e3, standby_vddp_200ns).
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
   * - C1
     - A decoder that ignores A[3:1], two same-parity rows that open together, or swapped mask
       bits all pass the checkerboard, whose even and odd words are alike.
     - A binding row can pass untested
     - A run with a word of its own at each address and each mask bit set alone, with every
       word line checked in every access.
     - decode bench at typical (rows decode_errors, decode_wordlines).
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
