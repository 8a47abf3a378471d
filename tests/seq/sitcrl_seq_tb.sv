// sitcrl sequencer self-checking bench

`timescale 1ns/1ps

module sitcrl_seq_tb;

  // Bench timing
  // Inputs change 5 ns after a rising edge, outputs are judged 2 ns after it and again
  // 0.1 ns before the next one. PD pulses that test the wake-up bound fall 0.5 ns after an
  // edge, the worst place for release to ready.
  localparam realtime PERIOD = 20.0;
  localparam realtime EARLY_SAMPLE = 2.0;
  localparam realtime LATE_SAMPLE = 19.9;
  localparam realtime DRIVE = 5.0;
  localparam realtime PULSE_FALL = 0.5;
  localparam realtime NEAR = 0.05;
  localparam realtime WAKE_NS = 61.0;
  localparam int WAKE_EDGES = 3;
  localparam int RANDOM_CYCLES = 600;
  localparam int RANDOM_SEED = 20613;
  localparam int MAX_PRINTED = 25;
  localparam realtime TIME_LIMIT = 200000.0;

  // States of the Sequencer section's table
  typedef enum int {DOWN = 0, ISO = 1, S1 = 2, S2 = 3, UP = 4} state_t;

  logic CLK, RST_N, PD;
  wire  HDR_N, CLAMP, CLAMP_N, READY, READY_N;

  sitcrl_seq dut (
    .CLK(CLK), .RST_N(RST_N), .PD(PD),
    .HDR_N(HDR_N), .CLAMP(CLAMP), .CLAMP_N(CLAMP_N), .READY(READY), .READY_N(READY_N)
  );

  int     failures = 0;
  int     checks = 0;
  string  case_name = "power-up";
  state_t expected = DOWN;
  bit     model_on = 0;
  bit     checking = 0;
  bit     loose = 0;
  bit     watch_unknown = 0;
  bit     clock_running = 0;
  int     covered [0:int'(UP)][0:1];
  realtime ready_rose_at = -1.0;

  // Reference of the state table
  function automatic state_t next_state(state_t state, logic pd);
    if (pd)
      return (state == DOWN || state == ISO) ? DOWN : ISO;
    case (state)
      DOWN, ISO: return S1;
      S1:        return S2;
      default:   return UP;
    endcase
  endfunction

  function automatic string state_name(state_t state);
    case (state)
      DOWN:    return "DOWN";
      ISO:     return "ISO";
      S1:      return "S1";
      S2:      return "S2";
      default: return "UP";
    endcase
  endfunction

  // Expected pins: HDR_N CLAMP CLAMP_N READY READY_N
  function automatic logic [4:0] pins_of(state_t state);
    logic header, clamp, ready;
    header = state != DOWN;
    clamp = state != UP;
    ready = state == UP;
    return {!header, clamp, !clamp, ready, !ready};
  endfunction

  function automatic logic [4:0] pins();
    return {HDR_N, CLAMP, CLAMP_N, READY, READY_N};
  endfunction

  // Find X or Z in a value
  // $isunknown reports an unknown on the kit cells' path-delayed outputs when they are all
  // known (Icarus 13 with -gspecify), so the reduction XOR stands in for it.
  function automatic bit unknown(input logic [4:0] value);
    return (^value) === 1'bx;
  endfunction

  // Count and print failures
  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_PRINTED)
      $display("seq_bench: FAIL at %0.3f ns in %s: %s", $realtime, case_name, what);
    else if (failures == MAX_PRINTED + 1)
      $display("seq_bench: further failures are counted, not printed");
  endtask

  // Judge the outputs against the reference
  // In loose mode, after a split reset release, the bench knows only that the outputs must be
  // those of some state of the table.
  task automatic check(input string when);
    logic [4:0] seen;
    seen = pins();
    checks++;
    if (unknown(seen)) begin
      fail($sformatf("%s: unknown output, HDR_N CLAMP CLAMP_N READY READY_N = %b", when, seen));
    end else if (loose) begin
      if (seen != pins_of(DOWN) && seen != pins_of(ISO) && seen != pins_of(UP))
        fail($sformatf("%s: outputs %b are no state of the table", when, seen));
    end else if (seen !== pins_of(expected)) begin
      fail($sformatf("%s in %s: HDR_N CLAMP CLAMP_N READY READY_N = %b, expected %b",
                     when, state_name(expected), seen, pins_of(expected)));
    end
  endtask

  task automatic check_ready_low(input string when);
    checks++;
    if (READY !== 1'b0 || READY_N !== 1'b1 || CLAMP !== 1'b1 || CLAMP_N !== 1'b0)
      fail($sformatf("%s: READY must be low, HDR_N CLAMP CLAMP_N READY READY_N = %b", when, pins()));
  endtask

  task automatic progress();
    $display("seq_bench: %s done, %0d checks, %0d failures so far", case_name, checks, failures);
  endtask

  // Run the clock while asked
  always begin
    wait (clock_running);
    CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
    #(PERIOD / 2);
  end

  // Step the reference on each rising edge
  always @(posedge CLK) begin
    if (model_on && RST_N === 1'b1) begin
      if (PD !== 1'b0 && PD !== 1'b1) begin
        fail("the bench drove an unknown PD into a clock edge");
      end else begin
        covered[expected][PD]++;
        expected = next_state(expected, PD);
      end
    end
  end

  // Enter DOWN at once on reset
  always @(negedge RST_N) expected = DOWN;

  // Sample after every rising edge
  always @(posedge CLK) begin
    if (checking) begin
      #(EARLY_SAMPLE) check("2 ns after the edge");
      #(LATE_SAMPLE - EARLY_SAMPLE) check("before the next edge");
    end
  end

  // Fail on any unknown output once reset has been applied
  always @(HDR_N, CLAMP, CLAMP_N, READY, READY_N) begin
    if (watch_unknown && unknown(pins()))
      fail($sformatf("unknown output, HDR_N CLAMP CLAMP_N READY READY_N = %b", pins()));
  end

  // Hold READY to the wake-up bound
  // The bound runs from PD falling or RST_N rising, whichever is later, while both stay put.
  wire quiet = PD === 1'b0 && RST_N === 1'b1;

  always @(posedge quiet) begin : wake_watch
    #(WAKE_NS);
    if (READY !== 1'b1)
      fail($sformatf("READY still low %0.1f ns after PD fell or RST_N rose", WAKE_NS));
  end

  always @(negedge quiet) disable wake_watch;

  always @(posedge READY) ready_rose_at = $realtime;

  // Keep the clamps on while the header is off
  // Judged 10 ps after each change, so a zero-delay race between two gates is not a failure.
  bit watch_clamp = 0;

  always @(HDR_N, CLAMP, READY) begin
    if (watch_clamp) begin
      #0.01;
      if (HDR_N === 1'b1 && (CLAMP !== 1'b1 || READY !== 1'b0))
        fail($sformatf("clamps released with the header off, HDR_N CLAMP CLAMP_N READY READY_N = %b",
                       pins()));
    end
  end

  // Count edges since the header turned on
  // -1 while the header is off; a large count where it came up with VDD and no edge turned it
  // on. READY may rise only on the second edge after the one that turned the header on.
  localparam int ON_SINCE_POWER_UP = 1000;
  int  edges_since_on = -1;
  bit  count_edges = 0;
  logic hdr_n_mid, ready_mid;

  always @(negedge CLK) begin
    hdr_n_mid = HDR_N;
    ready_mid = READY;
  end

  always @(posedge CLK) begin
    if (count_edges) begin
      #(EARLY_SAMPLE);
      if (HDR_N === 1'b1)
        edges_since_on = -1;
      else if (hdr_n_mid === 1'b1)
        edges_since_on = 0;
      else if (edges_since_on >= 0 && edges_since_on < ON_SINCE_POWER_UP)
        edges_since_on++;
      if (ready_mid === 1'b0 && READY === 1'b1) begin
        checks++;
        if (edges_since_on < 2)
          fail($sformatf("READY rose %0d edges after the header turned on, not 2", edges_since_on));
      end
    end
  end

  // Stop a bench that hangs
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "seq_bench: simulation time limit reached in %s", case_name);
  end

  // Drive PD for a number of edges
  // Every task below starts and ends 5 ns after a rising edge with the clock running.
  task automatic edges(input logic pd, input int count);
    PD = pd;
    repeat (count) @(posedge CLK);
    #(DRIVE);
  endtask

  // Reset into DOWN and release in mid-cycle
  task automatic restart();
    RST_N = 1'b0;
    PD = 1'b1;
    @(posedge CLK);
    #(DRIVE);
    loose = 0;
    model_on = 1;
    expected = DOWN;
    RST_N = 1'b1;
  endtask

  // Reach a state from reset
  task automatic reach(input state_t state);
    restart();
    case (state)
      ISO:     begin edges(1'b0, 3); edges(1'b1, 1); end
      S1:      edges(1'b0, 1);
      S2:      edges(1'b0, 2);
      UP:      edges(1'b0, 3);
      default: ;
    endcase
    if (expected != state)
      fail($sformatf("the bench reached %s, not %s", state_name(expected), state_name(state)));
  endtask

  // Wait for READY with PD low
  // The first edge waited for is the first PD = 0 sample.
  task automatic await_ready(input int most, input string what);
    int count;
    PD = 1'b0;
    for (count = 1; count <= most; count++) begin
      @(posedge CLK);
      #(DRIVE);
      if (READY === 1'b1) break;
    end
    checks++;
    if (READY !== 1'b1) begin
      fail($sformatf("%s: READY still low %0d edges after the first PD = 0 sample", what, most));
    end else if (loose) begin
      loose = 0;
      model_on = 1;
      expected = UP;
    end
  endtask

  // Measure READY from a PD fall
  task automatic measure_wake(input realtime fell, input string what);
    repeat (6) @(posedge CLK);
    #(DRIVE);
    checks++;
    if (ready_rose_at < fell) begin
      fail($sformatf("%s: READY did not rise after PD fell", what));
    end else begin
      $display("seq_bench: %s: READY rose %0.2f ns after PD fell", what, ready_rose_at - fell);
      if (ready_rose_at - fell > WAKE_NS)
        fail($sformatf("%s: READY rose %0.2f ns after PD fell, more than %0.1f ns",
                       what, ready_rose_at - fell, WAKE_NS));
    end
  endtask

  // Toggle CLK and PD through 0, 1, X and Z while RST_N is low
  // Both inputs walk a sequence that holds each of the twelve changes between the four
  // levels, CLK through the whole sequence at each PD level, so every pair of levels and
  // every kind of CLK edge is seen.
  task automatic unknown_inputs_in_reset();
    logic [12:0] levels = 13'b01xz0x1zx0z10;
    model_on = 0;
    checking = 0;
    expected = DOWN;
    for (int p = 12; p >= 0; p--) begin
      PD = levels[p];
      for (int c = 12; c >= 0; c--) begin
        CLK = levels[c];
        #0.5 check($sformatf("RST_N low, CLK = %b, PD = %b", CLK, PD));
        #0.5;
      end
    end

    // Release with known inputs
    CLK = 1'b0;
    PD = 1'b1;
    #1 RST_N = 1'b1;
    #1 check("after release, clock stopped");
    if ({dut.settle_reg1.Q, dut.settle_reg0.Q} !== 2'd0)
      fail($sformatf("settle count %b after release, expected 0",
                     {dut.settle_reg1.Q, dut.settle_reg0.Q}));
  endtask

  // Start the clock from low
  task automatic start_clock();
    model_on = 1;
    checking = 1;
    clock_running = 1;
    #(DRIVE);
  endtask

  // Stop the clock after its low half
  task automatic stop_clock();
    clock_running = 0;
    #(PERIOD - DRIVE + 1.0);
  endtask

  // Release RST_N near an edge
  // Returns 5 ns after the edge that the release was near; ahead = 1 releases before it.
  task automatic release_near_edge(input bit ahead, input logic pd);
    RST_N = 1'b0;
    PD = pd;
    @(posedge CLK);
    #(PERIOD - NEAR);
    if (ahead) begin
      RST_N = 1'b1;
      @(posedge CLK);
      #(DRIVE);
    end else begin
      @(posedge CLK);
      #(NEAR);
      RST_N = 1'b1;
      #(DRIVE - NEAR);
    end
  endtask

  // Load a register code as power-up without reset could leave it
  logic       forced_header, forced_ready;
  logic [1:0] forced_count;

  // The flops take the forced next-state values on one edge. Toggling PD after the release makes
  // the next-state logic evaluate again from the loaded code.
  task automatic load_code(input logic header, input logic ready, input logic [1:0] count);
    model_on = 0;
    checking = 0;
    count_edges = 0;
    forced_header = header;
    forced_ready = ready;
    forced_count = count;
    force dut.header_reg.D = forced_header;
    force dut.ready_reg.D = forced_ready;
    force dut.settle_reg0.D = forced_count[0];
    force dut.settle_reg1.D = forced_count[1];
    @(posedge CLK);
    #(DRIVE);
    release dut.header_reg.D;
    release dut.ready_reg.D;
    release dut.settle_reg0.D;
    release dut.settle_reg1.D;
    PD = !PD;
    #0.1 PD = !PD;
    hdr_n_mid = HDR_N;
    ready_mid = READY;
    edges_since_on = header ? ON_SINCE_POWER_UP : -1;
    count_edges = 1;
  endtask

  // State after the first edge from any register code
  function automatic state_t state_after_code(input logic header, input logic ready,
                                              input logic [1:0] count, input logic pd);
    if (pd) begin
      if (header && (ready || count != 2'd0))
        return ISO;
      return DOWN;
    end
    if (!header)
      return S1;
    if (ready || count == 2'd2)
      return UP;
    if (count == 2'd3)
      return ISO;
    return state_t'(int'(S1) + int'(count));
  endfunction

  // Run the cases
  initial begin
    for (int s = 0; s <= int'(UP); s++) begin
      covered[s][0] = 0;
      covered[s][1] = 0;
    end
    $display("seq_bench: sitcrl_seq against the Sequencer state table, period %0.1f ns", PERIOD);

    // Power-up with unknown inputs, then reset
    case_name = "reset with unknown CLK and PD from power-up";
    #1 RST_N = 1'b0;
    #1 watch_unknown = 1;
    watch_clamp = 1;
    count_edges = 1;
    check("1 ns after RST_N fell at power-up");
    unknown_inputs_in_reset();
    start_clock();
    edges(1'b1, 2);
    await_ready(WAKE_EDGES, "first wake-up");
    progress();

    // Every state with PD at 0 and 1
    case_name = "every state, PD = 0 and 1 at the next edge";
    for (int s = 0; s <= int'(UP); s++) begin
      for (int pd = 0; pd < 2; pd++) begin
        reach(state_t'(s));
        edges(pd[0], 1);
        edges(1'b0, 1);
      end
    end
    progress();

    // One-cycle PD pulse from UP
    case_name = "one-cycle PD pulse from UP";
    begin
      realtime fell;
      reach(UP);
      PD = 1'b1;
      @(posedge CLK);
      #(PULSE_FALL) PD = 1'b0;
      fell = $realtime;
      #(DRIVE - PULSE_FALL);
      measure_wake(fell, "PD high over one edge");

      // Narrow pulse around one edge
      #(PERIOD - DRIVE - 0.5) PD = 1'b1;
      @(posedge CLK);
      #(PULSE_FALL) PD = 1'b0;
      fell = $realtime;
      #(DRIVE - PULSE_FALL);
      measure_wake(fell, "PD high 1 ns around one edge");
    end
    progress();

    // PD raised again during the settle
    case_name = "PD raised again in S1, S2";
    for (int settle = 1; settle <= 2; settle++) begin
      realtime fell;

      // From reset, the header turned on by this wake-up
      reach(state_t'(S1 + settle - 1));
      PD = 1'b1;
      @(posedge CLK);
      #(PULSE_FALL) PD = 1'b0;
      fell = $realtime;
      #(DRIVE - PULSE_FALL);
      measure_wake(fell, $sformatf("one-edge PD in S%0d after reset", settle));

      // From UP, the header on throughout
      edges(1'b1, 1);
      edges(1'b0, settle);
      PD = 1'b1;
      @(posedge CLK);
      #(PULSE_FALL) PD = 1'b0;
      fell = $realtime;
      #(DRIVE - PULSE_FALL);
      measure_wake(fell, $sformatf("second one-edge PD in S%0d", settle));
    end
    progress();

    // RST_N asserted in every state
    case_name = "RST_N asserted in every state";
    for (int s = 0; s <= int'(UP); s++) begin
      reach(state_t'(s));
      PD = 1'b0;
      RST_N = 1'b0;
      #1 check($sformatf("1 ns after RST_N fell in %s", state_name(state_t'(s))));
      @(posedge CLK);
      #(DRIVE);
      RST_N = 1'b1;
      await_ready(WAKE_EDGES, $sformatf("release after reset in %s", state_name(state_t'(s))));
    end
    progress();

    // RST_N released 50 ps from an edge
    case_name = "RST_N released near an edge";
    for (int ahead = 0; ahead < 2; ahead++) begin
      for (int pd = 0; pd < 2; pd++) begin
        string what;
        what = $sformatf("release %0.0f ps %s the edge, PD = %0d", NEAR * 1000.0,
                         ahead ? "before" : "after", pd);
        release_near_edge(ahead[0], pd[0]);
        check_ready_low($sformatf("%s, at that edge", what));
        PD = 1'b0;
        @(posedge CLK);
        #(EARLY_SAMPLE) check_ready_low($sformatf("%s, on the next edge", what));
        #(DRIVE - EARLY_SAMPLE);

        // The edge near the release was the first PD = 0 sample only if the release came before it.
        await_ready((ahead && !pd) ? WAKE_EDGES - 2 : WAKE_EDGES - 1, what);
      end
    end
    progress();

    // Split release: one register took the edge and the other did not
    // Icarus has no metastability, so the code that a release inside the recovery window could
    // leave is made by hand: RST_N rises 50 ps ahead of the edge and one register's D pin is held
    // at its reset value through that edge, for settle 1 with the header off or the header on with
    // settle 0. The edge near the release is then a sample for some registers only, so the count
    // to READY starts one edge later; the 61 ns bound from RST_N rising still holds.
    case_name = "RST_N released inside the recovery window";
    for (int split = 0; split < 2; split++) begin
      for (int pd = 0; pd < 2; pd++) begin
        string what;
        what = split ? "header took the edge, settle did not" : "settle took the edge, header did not";
        what = $sformatf("%s, PD = %0d next", what, pd);
        RST_N = 1'b0;
        PD = 1'b0;
        @(posedge CLK);
        #(PERIOD - NEAR);
        model_on = 0;
        loose = 1;
        RST_N = 1'b1;
        if (split) begin
          force dut.settle_reg0.D = 1'b0;
          force dut.settle_reg1.D = 1'b0;
        end else begin
          force dut.header_reg.D = 1'b0;
        end
        @(posedge CLK);
        #(NEAR);
        release dut.settle_reg0.D;
        release dut.settle_reg1.D;
        release dut.header_reg.D;
        #(DRIVE - NEAR);
        check_ready_low($sformatf("%s, at that edge", what));
        check(what);
        PD = pd[0];
        @(posedge CLK);
        #(EARLY_SAMPLE) check_ready_low($sformatf("%s, on the next edge", what));
        #(DRIVE - EARLY_SAMPLE);
        if (pd) begin
          edges(1'b1, 1);
          loose = 0;
          expected = DOWN;
          check($sformatf("%s, two PD = 1 edges later", what));
          model_on = 1;
          await_ready(WAKE_EDGES, what);
        end else begin
          await_ready(WAKE_EDGES - 1, what);
        end
        loose = 0;
        model_on = 1;
      end
    end
    progress();

    // Every register code that power-up without reset can leave
    case_name = "every register code without reset";
    for (int code = 0; code < 16; code++) begin
      for (int pd = 0; pd < 2; pd++) begin
        logic header, ready;
        logic [1:0] count;
        logic [4:0] seen;
        string what;
        {header, ready, count} = code[3:0];
        what = $sformatf("code header_on %b ready_q %b settle %0d, PD = %0d", header, ready, count, pd);
        load_code(header, ready, count);
        seen = pins();
        checks++;
        if (seen !== {!header, !(header && ready), header && ready, header && ready, !(header && ready)})
          fail($sformatf("%s: outputs %b do not decode the code", what, seen));

        // first edge, then the table
        PD = pd[0];
        @(posedge CLK);
        #(DRIVE);
        expected = state_after_code(header, ready, count, pd[0]);
        check($sformatf("%s, after the first edge", what));
        model_on = 1;
        checking = 1;
        edges(1'b1, 2);
        await_ready(WAKE_EDGES, what);
      end
    end
    progress();

    // Random PD with a fixed seed
    case_name = "random PD";
    begin
      int seed;
      int cycles;
      int next_report;
      seed = RANDOM_SEED;
      cycles = 0;
      next_report = 100;
      restart();
      while (cycles < RANDOM_CYCLES) begin
        logic pd;
        int length;
        pd = $random(seed) & 1;
        length = pd ? 1 + {$random(seed)} % 3 : 1 + {$random(seed)} % 7;
        if ({$random(seed)} % 40 == 0) begin
          restart();
          cycles++;
        end
        edges(pd, length);
        cycles += length;
        if (cycles >= next_report) begin
          $display("seq_bench: random PD, %0d cycles, %0d checks, %0d failures so far",
                   cycles, checks, failures);
          next_report += 100;
        end
      end
    end
    progress();

    // Unknown inputs in reset from UP
    case_name = "reset with unknown CLK and PD from UP";
    reach(UP);
    RST_N = 1'b0;
    #1 check("1 ns after RST_N fell in UP");
    stop_clock();
    unknown_inputs_in_reset();
    start_clock();
    edges(1'b1, 1);
    await_ready(WAKE_EDGES, "wake-up after unknown inputs");
    progress();

    // Every table transition exercised
    for (int s = 0; s <= int'(UP); s++) begin
      for (int pd = 0; pd < 2; pd++) begin
        checks++;
        if (covered[s][pd] == 0)
          fail($sformatf("no edge with PD = %0d was taken in %s", pd, state_name(state_t'(s))));
      end
    end
    $display("seq_bench: table transitions taken (state: PD = 0, PD = 1)");
    for (int s = 0; s <= int'(UP); s++)
      $display("seq_bench:   %-4s %5d %5d", state_name(state_t'(s)), covered[s][0], covered[s][1]);

    checking = 0;
    clock_running = 0;
    $display("seq_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
