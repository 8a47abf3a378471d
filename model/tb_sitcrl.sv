// sitcrl model testbench

`timescale 1ns / 1fs

module tb_sitcrl;

  localparam real PERIOD = 20.0;

  logic [3:0] A = 0;
  logic [15:0] D = 0, M = 0;
  logic RDE = 0, LBE = 0, WRE = 0, CLK = 0, RST_N = 1, PD = 0;
  logic [15:0] Q;
  logic READY;
  real vdd = 0.0, temp_c = 27.0;
  real t_access_ns, t_wl_ns, i_leak_ua, i_active_ua, i_isolated_ua, i_standby_ua;
  int failures = 0;

  sitcrl dut (
    .A(A), .D(D), .M(M), .RDE(RDE), .LBE(LBE), .WRE(WRE), .Q(Q), .CLK(CLK), .RST_N(RST_N),
    .PD(PD), .READY(READY), .VDD(vdd), .TEMP_C(temp_c), .T_ACCESS_NS(t_access_ns),
    .T_WL_NS(t_wl_ns), .I_LEAK_UA(i_leak_ua), .I_ACTIVE_UA(i_active_ua),
    .I_ISOLATED_UA(i_isolated_ua), .I_STANDBY_UA(i_standby_ua)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // Time each Q edge from the last opening of a read word line
  realtime rwl_time = -1, worst_fall = 0, worst_rise = 0;
  logic [15:0] q_before = 0;
  always @(posedge dut.rwl) rwl_time = $realtime;
  always @(Q) begin
    if (READY && rwl_time >= 0) begin
      if ((Q & ~q_before) != 0 && $realtime - rwl_time > worst_rise) worst_rise = $realtime - rwl_time;
      if ((~Q & q_before) != 0 && $realtime - rwl_time > worst_fall) worst_fall = $realtime - rwl_time;
    end
    q_before = Q;
  end

  // Run one cycle of the phases: a read, or a write that starts as a read
  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data,
                       input logic [15:0] mask);
    @(posedge CLK);
    #0.3 A = address; D = data; M = mask;
    #0.7 RDE = 1;
    if (write) begin
      #6.0 LBE = 1;
      #2.0 WRE = 1;
      #7.0 WRE = 0;
      #1.5 LBE = 0;
      #1.5 RDE = 0;
    end else begin
      #17.5;
      expect_q(data, $sformatf("read of word %0d", address));
      #0.5 RDE = 0;
    end
  endtask

  task automatic expect_q(input logic [15:0] word, input string what);
    if (Q !== word) begin
      $display("  FAIL %s: Q = %h, expected %h", what, Q, word);
      failures++;
    end else
      $display("  pass %s: Q = %h", what, Q);
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      $display("  FAIL %s", what);
      failures++;
    end else
      $display("  pass %s", what);
  endtask

  initial begin : run
    int edges;
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "tb_sitcrl: no +temp=CELSIUS");

    // take the fitted supply unless one is given
    #0.0005;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = dut.vdd_fit;
    $display("tb_sitcrl: %0.3f V, %0.1f C", vdd, temp_c);

    // wake from reset
    #1 RST_N = 0;
    #4 RST_N = 1;
    wait (READY);

    // Write opposite words in rows 15 and 14, then read so that every bit switches both ways
    $display("tb_sitcrl: writes and reads");
    cycle(1, 15, 16'ha5c3, 16'h0000);
    cycle(1, 14, 16'h5a3c, 16'h0000);
    worst_fall = 0;
    worst_rise = 0;
    cycle(0, 15, 16'ha5c3, 0);
    cycle(0, 14, 16'h5a3c, 0);
    cycle(0, 15, 16'ha5c3, 0);
    expect_true(worst_fall > 0 && worst_rise > 0, "Q switched both ways");
    $display("model_access_fall_ns = %0.5f", worst_fall);
    $display("model_access_rise_ns = %0.5f", worst_rise);
    $display("model_access_ns = %0.5f", worst_fall > worst_rise ? worst_fall : worst_rise);
    $display("model_t_wl_ns = %0.5f", t_wl_ns);
    expect_true(t_access_ns - (worst_fall > worst_rise ? worst_fall : worst_rise) < 1e-5
                && (worst_fall > worst_rise ? worst_fall : worst_rise) - t_access_ns < 1e-5,
                "T_ACCESS_NS equals the slower Q edge");

    // Mask the high byte against opposite data; only the low byte changes
    $display("tb_sitcrl: masked write");
    cycle(1, 15, ~16'ha5c3, 16'hff00);
    cycle(0, 15, {8'ha5, ~8'hc3}, 0);
    cycle(0, 14, 16'h5a3c, 0);

    // Hold Q between reads
    @(posedge CLK) #10;
    expect_q(16'h5a3c, "Q held after the read");
    $display("model_leak_active_ua = %0.6g", i_leak_ua);

    // Power down: the first PD edge isolates, the second turns the header off
    $display("tb_sitcrl: power-down and wake");
    PD = 1;
    @(posedge CLK) #1;
    expect_true(!READY && Q === 0, "READY and Q low after the first PD edge");
    $display("model_leak_isolated_ua = %0.6g", i_leak_ua);
    expect_true(i_leak_ua == i_isolated_ua, "isolated leakage while isolated");
    @(posedge CLK) #1;
    $display("model_leak_standby_ua = %0.6g", i_leak_ua);
    expect_true(i_leak_ua == i_standby_ua, "standby leakage while down");
    expect_true(i_standby_ua < i_isolated_ua, "standby below isolated leakage");
    cycle(1, 15, 16'h0000, 16'h0000);
    expect_q(16'h0000, "Q low while down");

    // Release; READY rises on the third edge that samples PD low
    @(negedge CLK) PD = 0;
    edges = 0;
    while (!READY && edges < 8) begin
      @(posedge CLK) #0.1;
      edges++;
    end
    $display("model_wake_edges = %0d", edges);
    expect_true(edges == 3, "READY on the third edge after PD falls");
    cycle(0, 14, 16'h5a3c, 0);
    cycle(0, 15, {8'ha5, ~8'hc3}, 0);

    // Sweep temperature for the datasheet
    if ($test$plusargs("sweep")) begin
      $display("model_sweep temp_c t_access_ns i_active_ua i_isolated_ua i_standby_ua");
      for (int t = -40; t <= 125; t += 5) begin
        temp_c = t;
        #1 $display("model_sweep %0d %0.5f %0.6g %0.6g %0.6g", t, t_access_ns, i_active_ua, i_isolated_ua,
                    i_standby_ua);
      end
    end

    $display("model_failures = %0d", failures);
    if (failures) $fatal(1, "tb_sitcrl: %0d checks failed", failures);
    $finish;
  end

endmodule
