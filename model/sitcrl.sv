// sitcrl real-number model

`timescale 1ns / 1fs

// The figures of +params=PATH hold at one corner and supply, so VDD must equal the fitted one
module sitcrl (
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [15:0] M,
  input  logic        RDE,
  input  logic        LBE,
  input  logic        WRE,
  output logic [15:0] Q,
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  output logic        READY,
  input  real         VDD,
  input  real         TEMP_C,
  output real         T_ACCESS_NS,
  output real         T_WL_NS,
  output real         I_LEAK_UA,
  output real         I_ACTIVE_UA,
  output real         I_ISOLATED_UA,
  output real         I_STANDBY_UA
);

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam int MAX_TEMPS = 16;

  // Figures fitted at each temperature, access figures on one grid of temperatures (suffix
  // _tN) and leakage on a finer one (_lN)
  localparam int V_TRIP = 0, I_READ_UP = 1, I_KEEP_UP = 2, I_READ_DOWN = 3, I_KEEP_DOWN = 4,
                 C_RBL_UP = 5, C_RBL_DOWN = 6, T_SENSE_UP = 7, T_OUT_UP = 8, T_SENSE_DOWN = 9,
                 T_OUT_DOWN = 10, I_NET_UP = 11, I_NET_DOWN = 12, C_MILLER = 13, I_TRIP_UP = 14,
                 I_TRIP_DOWN = 15, LEAK = 16;
  localparam int ACTIVE = 0, ISOLATED = 1, STANDBY = 2, MODES = 3;
  localparam int CELL_X1 = 0, CELL_X0 = 1, COLPER = 2, WLDRV = 3, WLCLAMP = 4, HEADER = 5, SEQ = 6, CTRL = 7,
                 ROWDEC = 8, BLOCKS = 9;
  localparam int QUANTITIES = LEAK + MODES * BLOCKS;
  localparam int ACCESS_GRID = 0, LEAK_GRID = 1;

  string access_names [0:LEAK-1] = '{
    "v_trip_v", "i_read_up_ua", "i_keep_up_ua", "i_read_down_ua", "i_keep_down_ua",
    "c_rbl_up_ff", "c_rbl_down_ff", "t_sense_up_ns", "t_out_up_ns", "t_sense_down_ns",
    "t_out_down_ns", "i_net_up_ua", "i_net_down_ua", "c_miller_ff", "i_trip_up_ua", "i_trip_down_ua"};
  string mode_names [0:MODES-1] = '{"active", "isolated", "standby"};
  string block_names [0:BLOCKS-1] = '{"cell_x1", "cell_x0", "colper", "wldrv", "wlclamp", "header", "seq",
                                       "ctrl", "rowdec"};
  string grid_tags [0:1] = '{"t", "l"};
  string names [0:QUANTITIES-1];
  real fitted [0:QUANTITIES*MAX_TEMPS-1];
  bit  found [0:QUANTITIES*MAX_TEMPS-1];
  real temps [0:2*MAX_TEMPS-1];
  int  temp_count [0:1] = '{0, 0};
  real vdd_fit = 0.0, t_wl = 0.0, t_write = 0.0, t_vddp_ramp = 0.0;
  bit  loaded = 0;

  function automatic int leak(input int mode, input int block);
    return LEAK + mode * BLOCKS + block;
  endfunction

  function automatic int grid(input int quantity);
    return quantity >= LEAK ? LEAK_GRID : ACCESS_GRID;
  endfunction

  // --- parameter file -----------------------------------------------------------

  // Store one name value pair; a fitted figure is NAME_tN or NAME_lN
  task automatic store(input string name, input real value);
    int cut, index, g;
    string base, tag, number;
    if (name == "vdd_v") vdd_fit = value;
    else if (name == "temp_count") temp_count[ACCESS_GRID] = int'(value);
    else if (name == "leak_temp_count") temp_count[LEAK_GRID] = int'(value);
    else if (name == "t_wl_ns") t_wl = value;
    else if (name == "t_write_ns") t_write = value;
    else if (name == "t_vddp_ramp_ns") t_vddp_ramp = value;
    else if (name == "corner_temp_c" || name == "c_rbl_wire_ff") ;
    else begin

      // split off the grid tag
      cut = name.len() - 1;
      while (cut > 0 && name[cut] != "_") cut--;
      if (cut < 1 || cut > name.len() - 3) $fatal(1, "sitcrl model: unknown parameter %s", name);
      base = name.substr(0, cut - 1);
      tag = name.substr(cut + 1, name.len() - 1);
      number = tag.substr(1, tag.len() - 1);
      index = number.atoi();
      g = tag[0] == "t" ? ACCESS_GRID : tag[0] == "l" ? LEAK_GRID : -1;
      if (g < 0 || index >= MAX_TEMPS || $sformatf("%0d", index) != number)
        $fatal(1, "sitcrl model: unknown parameter %s", name);

      // a grid temperature or a fitted figure
      if (base == "temp_c") temps[g * MAX_TEMPS + index] = value;
      else begin
        int q;
        q = 0;
        while (q < QUANTITIES && (names[q] != base || grid(q) != g)) q++;
        if (q == QUANTITIES) $fatal(1, "sitcrl model: unknown parameter %s", name);
        fitted[q * MAX_TEMPS + index] = value;
        found[q * MAX_TEMPS + index] = 1;
      end
    end
  endtask

  initial begin : load
    string path, line, name;
    real value;
    int fd, count;

    // name every fitted figure
    for (int q = 0; q < LEAK; q++) names[q] = access_names[q];
    for (int m = 0; m < MODES; m++)
      for (int b = 0; b < BLOCKS; b++)
        names[leak(m, b)] = $sformatf("leak_%s_%s_na", block_names[b], mode_names[m]);

    // read the name value lines
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sitcrl model: no +params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sitcrl model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "sitcrl model: line '%s' is not 'name value'", line);
      store(name, value);
    end
    $fclose(fd);

    // check that every figure is there at every temperature of its grid
    for (int g = 0; g < 2; g++) begin
      if (temp_count[g] < 2 || temp_count[g] > MAX_TEMPS)
        $fatal(1, "sitcrl model: %0d temperatures on grid %s", temp_count[g], grid_tags[g]);
      for (int i = 1; i < temp_count[g]; i++)
        if (temps[g * MAX_TEMPS + i] <= temps[g * MAX_TEMPS + i - 1])
          $fatal(1, "sitcrl model: temperatures on grid %s do not rise", grid_tags[g]);
    end
    for (int q = 0; q < QUANTITIES; q++)
      for (int i = 0; i < temp_count[grid(q)]; i++) begin
        if (!found[q * MAX_TEMPS + i]) $fatal(1, "sitcrl model: no %s_%s%0d", names[q], grid_tags[grid(q)], i);
        if (q != V_TRIP && fitted[q * MAX_TEMPS + i] <= 0.0)
          $fatal(1, "sitcrl model: %s_%s%0d is not above 0", names[q], grid_tags[grid(q)], i);
      end
    if (vdd_fit <= 0.0 || t_wl <= 0.0 || t_write <= 0.0 || t_vddp_ramp <= 0.0)
      $fatal(1, "sitcrl model: vdd_v, t_wl_ns, t_write_ns or t_vddp_ramp_ns is missing");

    // let the bench drive VDD and TEMP_C first
    #0.001;
    loaded = 1;
  end

  // --- temperature law ----------------------------------------------------------

  // Between two fitted temperatures T0 and T1, a current follows
  //   I(T) = I(T0) * (I(T1) / I(T0)) ** ((T - T0) / (T1 - T0))
  // and any other figure runs linearly.
  function automatic real at_temp(input int quantity);
    int g, i;
    real share, low, high;
    g = grid(quantity);
    i = 0;
    while (i < temp_count[g] - 2 && TEMP_C > temps[g * MAX_TEMPS + i + 1]) i++;
    share = (TEMP_C - temps[g * MAX_TEMPS + i]) / (temps[g * MAX_TEMPS + i + 1] - temps[g * MAX_TEMPS + i]);
    low = fitted[quantity * MAX_TEMPS + i];
    high = fitted[quantity * MAX_TEMPS + i + 1];
    if (quantity >= I_READ_UP && quantity <= I_KEEP_DOWN || quantity == I_NET_UP || quantity == I_NET_DOWN ||
        quantity == I_TRIP_UP || quantity == I_TRIP_DOWN || quantity >= LEAK)
      return low * $exp(share * $ln(high / low));
    return low + share * (high - low);
  endfunction

  // --- access equation ------------------------------------------------------------

  // RWL 50% to Q 50%, in ns (fF x V / uA):
  //   t_access = C_rbl * |V_trip - V_start| / I_net + C_miller * VDD / 2 / I_trip + t_sense + t_out
  //   I_net = |V_trip - V_start| / integral dV / (I_read(V) - I_keep(V)), over the swing
  // so the bit-line term is the integral of C dV / (I_read(V) - I_keep(V)) with C at its swing
  // average. t_sense is measured with RBL driven by a source, so it holds no feedback: in a
  // read, SO's swing to its 50% point, where t_sense ends, couples C_miller * VDD / 2 back onto
  // RBL, which the cell's net current at the trip, I_trip, must supply first.
  // A read of X = 1 pulls RBL up from 0, a read of X = 0 pulls it down from VDD.
  function automatic real access_ns(input bit rbl_rising);
    real c_rbl, v_trip, v_start, i_read, i_keep, i_net, i_trip, c_miller, t_sense, t_out;
    v_trip = at_temp(V_TRIP);
    c_miller = at_temp(C_MILLER);
    if (rbl_rising) begin
      v_start = 0.0;
      c_rbl = at_temp(C_RBL_UP);
      i_read = at_temp(I_READ_UP);
      i_keep = at_temp(I_KEEP_UP);
      i_net = at_temp(I_NET_UP);
      i_trip = at_temp(I_TRIP_UP);
      t_sense = at_temp(T_SENSE_UP);
      t_out = at_temp(T_OUT_UP);
    end else begin
      v_start = vdd_fit;
      c_rbl = at_temp(C_RBL_DOWN);
      i_read = at_temp(I_READ_DOWN);
      i_keep = at_temp(I_KEEP_DOWN);
      i_net = at_temp(I_NET_DOWN);
      i_trip = at_temp(I_TRIP_DOWN);
      t_sense = at_temp(T_SENSE_DOWN);
      t_out = at_temp(T_OUT_DOWN);
    end
    if (i_read <= i_keep) $fatal(1, "sitcrl model: the keeper (%g uA) outruns the cell (%g uA)", i_keep, i_read);
    if (i_net <= 0.0 || i_trip <= 0.0) $fatal(1, "sitcrl model: net read current %g uA, %g uA at the trip", i_net, i_trip);
    return c_rbl * (v_trip > v_start ? v_trip - v_start : v_start - v_trip) / i_net
           + c_miller * vdd_fit / 2.0 / i_trip + t_sense + t_out;
  endfunction

  // --- sequencer ------------------------------------------------------------------

  typedef enum logic [2:0] {DOWN, ISO, S1, S2, UP} state_t;
  state_t state;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) state <= DOWN;
    else if (PD) begin
      if (state == DOWN || state == ISO) state <= DOWN;
      else state <= ISO;
    end
    else case (state)
      DOWN, ISO: state <= S1;
      S1: state <= S2;
      S2, UP: state <= UP;
      default: state <= state_t'('x);
    endcase
  end

  assign READY = state == UP;

  // Check that VDDP has ramped up when READY rises; the header turns on at the first edge
  // that leaves DOWN
  realtime header_on = -1;
  always @(state) begin
    if (state == DOWN) header_on = -1;
    else if (header_on < 0) header_on = $realtime;
    if (state == UP && header_on >= 0 && $realtime - header_on < t_vddp_ramp)
      $display("sitcrl model: ERROR at %t: READY rose %0.2f ns after the header turned on, VDDP needs %0.2f ns",
               $realtime, $realtime - header_on, t_vddp_ramp);
  end

  // --- array and read path ----------------------------------------------------------

  // mem holds each word as written at D, so X = ~mem; rbl is each column's read bit line as
  // its keeper holds it, X of the last row read
  logic [BITS-1:0] mem [0:WORDS-1];
  logic [BITS-1:0] rbl = 'x;
  logic [BITS-1:0] pending = '0;
  logic rwl = 0, wwl = 0;
  logic rdeg, lbeg, wreg;
  int generation = 0;
  int writes = 0;

  assign rdeg = RDE & READY;
  assign lbeg = LBE & READY;
  assign wreg = WRE & READY;

  // Q = NOR(not SO, READY_N), SO = not RBL
  assign Q = READY ? ~rbl : '0;

  // the keepers lose RBL with VDDP
  always @(state) if (state == DOWN) begin
    generation++;
    pending = '0;
    rbl = 'x;
  end

  // Move every column's RBL to X of the open row, each direction at its own access time
  task automatic read_row(input logic [3:0] row);
    logic [BITS-1:0] target;
    int own;
    generation++;
    own = generation;
    target = ~mem[row];
    for (int b = 0; b < BITS; b++) pending[b] = rbl[b] !== target[b];
    fork
      begin
        #(access_ns(1'b1));
        if (own == generation) for (int b = 0; b < BITS; b++)
          if (target[b] === 1'b1) begin rbl[b] = 1'b1; pending[b] = 1'b0; end
      end
      begin
        #(access_ns(1'b0));
        if (own == generation) for (int b = 0; b < BITS; b++)
          if (target[b] !== 1'b1) begin rbl[b] = target[b]; pending[b] = 1'b0; end
      end
    join_none
  endtask

  // Open the read word line one word-line delay after RDE. t_wl spans the driver and the
  // clamp only; the decoder is not in the fit.
  always @(posedge rdeg) begin
    #(t_wl);
    if (rdeg) begin
      rwl = 1;
      read_row(A);
    end
  end

  // A read cut short leaves its swinging bit lines unknown
  always @(negedge rdeg) begin
    #(t_wl);
    rwl = 0;
    generation++;
    for (int b = 0; b < BITS; b++) if (pending[b]) rbl[b] = 1'bx;
    pending = '0;
  end

  // Write through the open write word line. The driver puts WBL = not (M and LBE ? SO : D),
  // so a masked bit is rewritten with the sense stage's value of its own row.
  always @(posedge wreg) begin : write
    logic [3:0] row;
    logic [BITS-1:0] data;
    #(t_wl);
    if (wreg) begin
      wwl = 1;
      row = A;
      #(t_write);
      for (int b = 0; b < BITS; b++) data[b] = (M[b] & lbeg) ? ~rbl[b] : D[b];
      if (wwl) mem[row] = data;
      else begin
        $display("sitcrl model: ERROR at %t: write of word %0d closed before %0.3f ns", $realtime, row, t_write);
        mem[row] = 'x;
      end
      writes++;
      if (rwl) read_row(row);
    end
  end

  always @(negedge wreg) begin
    #(t_wl);
    wwl = 0;
  end

  // --- leakage in each power mode -------------------------------------------------

  // I = sum of the cells by stored X + 16 column peripheries + 16 word-line drivers
  //     + 16 word-line clamps + header + sequencer + pin buffers + decoder, in nA, with CLK
  //     stopped; an unknown bit counts as the leakier state
  function automatic real mode_na(input int mode);
    real x1, x0, total;
    x1 = at_temp(leak(mode, CELL_X1));
    x0 = at_temp(leak(mode, CELL_X0));
    total = 0.0;
    for (int w = 0; w < WORDS; w++)
      for (int b = 0; b < BITS; b++)
        if (mem[w][b] === 1'b0) total += x1;
        else if (mem[w][b] === 1'b1) total += x0;
        else total += x1 > x0 ? x1 : x0;
    return total + BITS * at_temp(leak(mode, COLPER)) + WORDS * at_temp(leak(mode, WLDRV))
           + WORDS * at_temp(leak(mode, WLCLAMP)) + at_temp(leak(mode, HEADER)) + at_temp(leak(mode, SEQ))
           + at_temp(leak(mode, CTRL)) + at_temp(leak(mode, ROWDEC));
  endfunction

  // Leakage and access at the present temperature
  always @(state or writes or TEMP_C or VDD or loaded) if (loaded) begin
    if (VDD > vdd_fit + 1e-3 || VDD < vdd_fit - 1e-3)
      $fatal(1, "sitcrl model: VDD is %0.3f V, the figures hold at %0.3f V only", VDD, vdd_fit);
    for (int g = 0; g < 2; g++)
      if (TEMP_C < temps[g * MAX_TEMPS] - 1e-6 || TEMP_C > temps[g * MAX_TEMPS + temp_count[g] - 1] + 1e-6)
        $fatal(1, "sitcrl model: %0.1f C is outside the fitted %0.1f to %0.1f C",
               TEMP_C, temps[g * MAX_TEMPS], temps[g * MAX_TEMPS + temp_count[g] - 1]);
    I_ACTIVE_UA = 1e-3 * mode_na(ACTIVE);
    I_ISOLATED_UA = 1e-3 * mode_na(ISOLATED);
    I_STANDBY_UA = 1e-3 * mode_na(STANDBY);
    I_LEAK_UA = state == DOWN ? I_STANDBY_UA : state == UP ? I_ACTIVE_UA : I_ISOLATED_UA;
    T_ACCESS_NS = access_ns(1'b1) > access_ns(1'b0) ? access_ns(1'b1) : access_ns(1'b0);
    T_WL_NS = t_wl;
  end

endmodule
