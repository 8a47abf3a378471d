// sitcrl power sequencer

module sitcrl_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  output logic HDR_N,
  output logic CLAMP,
  output logic CLAMP_N,
  output logic READY,
  output logic READY_N
);

  // Settle on two edges
  // E0 turns the header on and E2 releases the clamps and raises READY. Every state other than
  // UP counts an edge with PD = 0 toward the settle, so release to READY is at most
  // 20 + 2 x 20 ns for any PD waveform, up to one cycle to E0 and two settle cycles, plus the
  // output gates' delay from CLK to READY.
  localparam logic [1:0] SETTLE_LAST = 2'd2;

  // State encoding
  //   DOWN    header_on = 0
  //   ISO     header_on = 1, settle = 0
  //   S1..S2  settle = 1..2
  //   UP      ready_q = 1 with header_on = 1
  // settle = 3 is never entered; from a power-up code it wraps to 0, which is ISO.
  logic       header_on, header_off;
  logic       ready_q;
  logic [1:0] settle;

  logic       header_on_next;
  logic       ready_next;
  logic [1:0] settle_next;

  // Decode next state
  // With the header off, an edge that samples PD = 0 turns it on and counts the first settle
  // cycle whatever the other registers hold, so a code left by power-up without reset never
  // reaches UP ahead of the full settle.
  always_comb begin
    if (PD) begin
      header_on_next = header_on && (ready_q || settle != 2'd0);
      ready_next     = 1'b0;
      settle_next    = 2'd0;
    end else if (!header_on) begin
      header_on_next = 1'b1;
      ready_next     = 1'b0;
      settle_next    = 2'd1;
    end else begin
      header_on_next = 1'b1;
      ready_next     = ready_q || settle == SETTLE_LAST;
      settle_next    = (ready_q || settle == SETTLE_LAST) ? 2'd0 : settle + 2'd1;
    end
  end

  // Count settle cycles
  // RST_N is released without a synchronizer. A release close to a CLK edge can leave
  // the registers in a mixed code for one edge, and every such code decodes back into
  // the table on the next edge with READY still low. The count is held in kit flops of
  // its own names, so the gate-level bench can reach their D pins in the flow's netlist.
  sg13g2_dfrbpq_1 settle_reg0 (.CLK(CLK), .D(settle_next[0]), .RESET_B(RST_N), .Q(settle[0]));
  sg13g2_dfrbpq_1 settle_reg1 (.CLK(CLK), .D(settle_next[1]), .RESET_B(RST_N), .Q(settle[1]));

  // Hold header and ready state in kit flops
  // The flops power up in any code when RST_N is high while VDD rises. The clamps and READY
  // therefore decode ready_q AND header_on, so no code releases the clamps with the header off.
  sg13g2_dfrbp_1 header_reg (
    .CLK(CLK), .D(header_on_next), .RESET_B(RST_N), .Q(header_on), .Q_N(header_off)
  );
  sg13g2_dfrbp_1 ready_reg (
    .CLK(CLK), .D(ready_next), .RESET_B(RST_N), .Q(ready_q), .Q_N()
  );

  // Decode the up state
  logic up, up_n;
  sg13g2_nand2_1 up_gate (.A(ready_q), .B(header_on), .Y(up_n));
  sg13g2_inv_1   up_inv  (.A(up_n), .Y(up));

  // Drive header gate
  sg13g2_buf_2 hdr_buf (.A(header_off), .X(HDR_N));

  // Drive 32 clamp gates and wire on each rail
  sg13g2_buf_4 clamp_buf   (.A(up_n), .X(CLAMP));
  sg13g2_buf_4 clamp_n_buf (.A(up),   .X(CLAMP_N));

  // Gate 16 Q outputs
  // READY_N rises as soon as the up state ends but falls only once READY has risen at the
  // pin, so Q is held low at both edges of READY.
  sg13g2_nand2_2 ready_n_gate (.A(up), .B(READY), .Y(READY_N));

  // Drive READY pin and control gates
  // READY takes two stages more than READY_N at power-down, so the Q gates are closed
  // before READY falls at the pin.
  logic ready_stage1, ready_stage2;
  sg13g2_buf_1 ready_buf1 (.A(up),           .X(ready_stage1));
  sg13g2_buf_1 ready_buf2 (.A(ready_stage1), .X(ready_stage2));
  sg13g2_buf_4 ready_buf3 (.A(ready_stage2), .X(READY));

endmodule
