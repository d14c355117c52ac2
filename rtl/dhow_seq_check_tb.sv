// ------------------------------------------------------------
// dhow_seq_check_tb.sv : known answers of the dhow_seq checkers
// ------------------------------------------------------------
`timescale 1ns/1ps

module dhow_seq_check_tb;
  import dhow_seq_bits::*;

  int misses = 0;

  task automatic expect_count(input string what, input int got, input int want);
    if (got != want) begin
      misses++;
      $display("MISS %s: %0d, the known answer is %0d", what, got, want);
    end else
      $display("pass %s: %0d", what, got);
  endtask

  // ------------------------------------------------------------
  // Switch checker on planted overlaps
  // ------------------------------------------------------------
  logic        sw_clk = 1'b0;
  logic [11:0] sw_outs = SAFE;

  dhow_seq_switch_check #(.NAME("vectors")) switches (
    .clk(sw_clk), .armed(1'b1), .normal(1'b1), .outs(sw_outs)
  );

  function automatic logic [11:0] with_on(input int a, input int b = -1, input int c = -1, input int d = -1);
    logic [11:0] v;
    v    = '0;
    v[a] = 1'b1;
    if (b >= 0) v[b] = 1'b1;
    if (c >= 0) v[c] = 1'b1;
    if (d >= 0) v[d] = 1'b1;
    return v;
  endfunction

  initial begin
    // Overlaps, clock stopped: 1 + 3 + 1 + 1 + 1 + 1, and tracking gives none
    #10 sw_outs = with_on(AZ, OUT_R);
    #10 sw_outs = with_on(AZ, OUT_R, OUT_E);
    #10 sw_outs = with_on(IN_E, OUT_E);
    #10 sw_outs = with_on(OUT_R, TOP_E);
    #10 sw_outs = with_on(OUT_E, TOP_R);
    #10 sw_outs = with_on(IN_R, OUT_R);
    #10 sw_outs = with_on(AZ, TOP_R, TOP_E, IN_R);

    // S/H steps, one vector an edge: three of two or more changes
    #10 sw_outs = with_on(AZ);
    step(with_on(AZ));
    step(with_on(AZ, TOP_R));
    step(with_on(AZ, TOP_R, TOP_E));
    step(with_on(AZ));                    // 2
    step(with_on(TOP_R, TOP_E));          // 3
    step(with_on(TOP_R));
    step(with_on(OUT_R, TOP_R));
    step(with_on(AZ));                    // 3
  end

  task automatic step(input logic [11:0] v);
    #50 sw_clk = 1'b1;
    sw_outs = v;
    #50 sw_clk = 1'b0;
  endtask

  // ------------------------------------------------------------
  // Unknown counter on planted X and Z bits
  // ------------------------------------------------------------
  logic        x_clk = 1'b0, x_en = 1'b1, x_rst_n = 1'b1;
  logic [11:0] x_outs = 12'bx;

  dhow_seq_x_count #(.NAME("vectors")) unknown (.clk(x_clk), .rst_n(x_rst_n), .en(x_en), .outs(x_outs));

  initial begin
    #5  x_outs = 12'b0000_1x00_0000;    // before reset: not counted
    #5  x_outs = SAFE;
    #5  x_en = 1'b0;                     // armed
    #5  x_outs[OUT_E] = 1'bx;            // 1
    #10 x_outs[OUT_E] = 1'b0;
    #10 x_outs = 12'b111x_0000_01x0;     // 2
    #10 x_outs = SAFE;
    #10 x_outs[IN_R] = 1'bz;             // 1
    #10 x_outs = SAFE;
    #10 x_outs[PD] = 1'bx;               // 1, then a clock pulse: 2
    #10 x_clk = 1'b1;
    #10 x_clk = 1'b0;
    #10 x_outs = SAFE;
  end

  // ------------------------------------------------------------
  // Table replayed, clean and with planted slips
  // ------------------------------------------------------------
  // The replays stand in for dhow_seq, so these answers hold whatever the sequencer does.
  logic        clk = 1'b0, en = 1'b0, rst_n = 1'b1;
  logic        late_safe = 1'b0;
  logic [11:0] outs_clean = SAFE, outs_planted = SAFE;
  wire         arst_n = en & rst_n;
  int          edges = 0;

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  function automatic logic [11:0] table_level(input int e);
    if (e < planted.PD_EDGE) return SAFE;
    if (e < planted.T0_EDGE) return planted.wake_level[e - planted.PD_EDGE];
    return planted.conv_level[0][(e - planted.T0_EDGE) % planted.period(0)];
  endfunction

  function automatic int conv_edge(input int conversion, input int count);
    return planted.T0_EDGE + planted.period(0) * conversion + count;
  endfunction

  // pd one edge early at the first release (3), held[0] one edge late (3), az off two edges
  // late (level 2, overlap 1, step 1)
  function automatic logic [11:0] slipped(input logic [11:0] level, input int e);
    if (e == planted.PD_EDGE - 1 && !late_safe)            level[PD]    = 1'b0;
    if (e == conv_edge(0, 115))                            level[HELD0] = 1'b0;
    if (e == conv_edge(1, 103) || e == conv_edge(1, 104))  level[AZ]    = 1'b1;
    return level;
  endfunction

  always @(posedge clk) begin
    if (arst_n === 1'b1) edges++;
    outs_clean   <= table_level(edges);
    outs_planted <= slipped(table_level(edges), edges);
  end

  always @(negedge arst_n) begin
    edges = 0;
    outs_clean <= SAFE;
    if (late_safe) #10;
    outs_planted <= SAFE;
  end

  initial begin
    #271 en = 1'b1;

    // top_e off between edges (1)
    wait (edges == conv_edge(1, 50));
    #50 outs_planted[TOP_E] = 1'b0;

    // Safe levels 10 ns after en falls (1)
    wait (edges == conv_edge(2, 60));
    late_safe = 1'b1;
    #20 en = 1'b0;
    #1050 en = 1'b1;
  end

  dhow_seq_check #(.NAME("planted")) planted (.clk, .rst_n, .en, .tint(2'd0), .outs(outs_planted));

  // ------------------------------------------------------------
  // Read checker: Cf 2% high and the gain's sign turned, full scale
  // ------------------------------------------------------------
  real i_din = 0.0, vout, v_ctia, cf, cf_high, gain, gain_turned, offset, leak;

  dhow_ramp_rnm macro (
    .avdd(3.3), .dvdd(1.2), .vdet(1.0), .ibias(1e-6), .i_din, .csel0(1'b0), .csel1(1'b0),
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .drst(outs_clean[DRST]), .top_r(outs_clean[TOP_R]),
    .in_r(outs_clean[IN_R]), .out_r(outs_clean[OUT_R]), .top_e(outs_clean[TOP_E]),
    .in_e(outs_clean[IN_E]), .out_e(outs_clean[OUT_E]), .az(outs_clean[AZ]), .vout, .v_ctia
  );

  initial begin
    cf          = macro.CF0;
    cf_high     = 1.02 * macro.CF0;
    gain        = macro.GAIN_E;
    gain_turned = -macro.GAIN_E;
    offset      = macro.OFFS_R - macro.OFFS_E;
    leak        = macro.I_LEAK;
    i_din       = 1.2 * macro.CF0 / 10e-6;
  end

  dhow_seq_read_check #(.NAME("read_exact")) read_exact (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf, .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_cf_high")) read_cf_high (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf(cf_high), .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_turned")) read_turned (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf, .gain(gain_turned), .offset
  );

  // ------------------------------------------------------------
  // Table replayed at every tint, clean and with planted slips
  // ------------------------------------------------------------
  // tint is taken at each release. Conversions 0 to 3 run at tint 0 to 3 and conversion 4 at
  // tint 3. The planted replay takes tint at once in conversion 0, where tint is 1 for one edge
  // at its end sample (top_e held one edge, window 98: 2), and holds top_e one edge past the end
  // sample in conversion 1 (level 1, window 195: 2).
  logic        en_t = 1'b0;
  logic [1:0]  tint_t = 2'd0;
  logic [11:0] outs_t_clean = SAFE, outs_t_planted = SAFE;
  int          t_edges = 0, t_base = -1, t_index = -1, t_tint = 0;

  function automatic logic [11:0] tint_level(input int t, input int e, input int base);
    if (e < clean_t.PD_EDGE) return SAFE;
    if (e < clean_t.T0_EDGE) return clean_t.wake_level[e - clean_t.PD_EDGE];
    return clean_t.conv_level[t][e - base];
  endfunction

  function automatic logic [11:0] tint_slipped(input logic [11:0] level, input int e);
    if (t_index == 0 && e - t_base <= clean_t.end_edge(0)) level = tint_level(int'(tint_t), e, t_base);
    if (t_index == 1 && e - t_base == clean_t.end_edge(1)) level[TOP_E] = 1'b1;
    return level;
  endfunction

  always @(posedge clk) begin
    if (en_t === 1'b1) begin
      t_edges++;
      if (t_edges == clean_t.T0_EDGE || (t_base >= 0 && t_edges == t_base + clean_t.period(t_tint))) begin
        t_base = t_edges;
        t_index++;
        t_tint = int'(tint_t);
      end
    end
    outs_t_clean   <= tint_level(t_tint, t_edges, t_base);
    outs_t_planted <= tint_slipped(tint_level(t_tint, t_edges, t_base), t_edges);
  end

  task automatic at_edge(input int conversion, input int count);
    wait (t_index == conversion && t_edges - t_base == count);
    #20;
  endtask

  initial begin
    #271 en_t = 1'b1;
    at_edge(0, clean_t.end_edge(0) - 1);
    tint_t = 2'd1;
    at_edge(0, clean_t.end_edge(0));
    tint_t = 2'd0;
    at_edge(0, clean_t.end_edge(0) + 30);
    tint_t = 2'd1;
    at_edge(1, clean_t.end_edge(1) + 30);
    tint_t = 2'd2;
    at_edge(2, clean_t.end_edge(2) + 30);
    tint_t = 2'd3;
  end

  dhow_seq_check #(.NAME("clean_t")) clean_t (.clk, .rst_n(1'b1), .en(en_t), .tint(tint_t), .outs(outs_t_clean));
  dhow_seq_check #(.NAME("planted_t")) planted_t (.clk, .rst_n(1'b1), .en(en_t), .tint(tint_t),
                                                  .outs(outs_t_planted));

  // ------------------------------------------------------------
  // Results
  // ------------------------------------------------------------
  initial begin
    #(271 + 100 * (planted.T0_EDGE + 2 * planted.period(0) + 60 + 25));
    expect_count("overlap pairs planted",        switches.overlap_failures, 8);
    expect_count("S/H steps of two or more",     switches.step_failures, 3);
    expect_count("unknown bits planted",         unknown.unknown, 7);
    expect_count("table slips, all failures",    planted.all_failures(), 12);
    expect_count("table slips, overlaps",        planted.switches.overlap_failures, 1);
    expect_count("table slips, S/H steps",       planted.switches.step_failures, 1);
    expect_count("reads checked",                read_exact.checked, 2);
    expect_count("read failures, exact",         read_exact.failures, 0);
    expect_count("read failures, Cf 2% high",    read_cf_high.failures, 2);
    expect_count("read failures, gain turned",   read_turned.failures, 2);

    // the tint replay runs on to conversion 4
    wait (t_index == 4 && t_edges - t_base == 100);
    expect_count("tint replay, clean failures",  clean_t.all_failures(), 0);
    expect_count("tint replay, conversions",     clean_t.conv_index + 1, 5);
    expect_count("tint replay, windows tint 0",  clean_t.window_checks[0], 1);
    expect_count("tint replay, windows tint 1",  clean_t.window_checks[1], 1);
    expect_count("tint replay, windows tint 2",  clean_t.window_checks[2], 1);
    expect_count("tint replay, windows tint 3",  clean_t.window_checks[3], 1);
    expect_count("tint replay, periods",         clean_t.period_checks, 4);
    expect_count("tint slips, all failures",     planted_t.all_failures(), 4);
    expect_count("tint slips, windows",          planted_t.window_failures, 2);
    if (misses == 0) $display("self-test passed");
    else             $display("self-test missed %0d known answers", misses);
    $finish;
  end

endmodule
