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
  logic  sw_clk = 1'b0;
  outs_t sw_outs = SAFE;

  dhow_seq_switch_check #(.NAME("vectors")) switches (
    .clk(sw_clk), .armed(1'b1), .normal(1'b1), .outs(sw_outs)
  );

  function automatic outs_t with_on(input int a, input int b = -1, input int c = -1, input int d = -1,
                                    input int e = -1, input int f = -1);
    outs_t v;
    v    = '0;
    v[a] = 1'b1;
    if (b >= 0) v[b] = 1'b1;
    if (c >= 0) v[c] = 1'b1;
    if (d >= 0) v[d] = 1'b1;
    if (e >= 0) v[e] = 1'b1;
    if (f >= 0) v[f] = 1'b1;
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

    // Across the pairs: 1 each, and both pairs tracking gives none
    #10 sw_outs = with_on(OUT_R, OUT_R_B);
    #10 sw_outs = with_on(AZ, OUT_E_B);
    #10 sw_outs = with_on(IN_R_B, OUT_R_B);
    #10 sw_outs = with_on(OUT_E, TOP_R_B);
    #10 sw_outs = with_on(OUT_R_B, TOP_E);
    #10 sw_outs = with_on(AZ, TOP_R, TOP_E, TOP_R_B, TOP_E_B, IN_E_B);

    // S/H steps, one vector an edge: three of two or more changes
    #10 sw_outs = with_on(AZ);
    step(with_on(AZ));
    step(with_on(AZ, TOP_R));
    step(with_on(AZ, TOP_R, TOP_E));
    step(with_on(AZ));                                        // 2
    step(with_on(TOP_R, TOP_E));                              // 3
    step(with_on(TOP_R));
    step(with_on(OUT_R, TOP_R));
    step(with_on(AZ));                                        // 3

    // B's top switches with A's count as one change, and opening where pd_b rises as none:
    // two more of two or more changes
    step(with_on(AZ, TOP_E, TOP_E_B));
    step(with_on(AZ, TOP_E, TOP_E_B, TOP_R, TOP_R_B));
    step(with_on(AZ, TOP_E, TOP_R, TOP_R_B));
    step(with_on(AZ, TOP_E, TOP_E_B, TOP_R));                 // 2, B's move against A's
    step(with_on(AZ, TOP_E, TOP_E_B, TOP_R, TOP_R_B));
    step(with_on(AZ, TOP_E, TOP_R, PD_B));
    step(with_on(AZ, TOP_E, TOP_R));
    step(with_on(AZ, TOP_E, TOP_R, TOP_E_B, TOP_R_B));        // 2, B closing both at once
    step(with_on(AZ, TOP_E, TOP_R, PD_B));
  end

  task automatic step(input outs_t v);
    #50 sw_clk = 1'b1;
    sw_outs = v;
    #50 sw_clk = 1'b0;
  endtask

  // ------------------------------------------------------------
  // Unknown counter on planted X and Z bits
  // ------------------------------------------------------------
  logic  x_clk = 1'b0, x_en = 1'b1, x_rst_n = 1'b1;
  outs_t x_outs = 'x;

  dhow_seq_x_count #(.NAME("vectors")) unknown (.clk(x_clk), .rst_n(x_rst_n), .en(x_en), .outs(x_outs));

  function automatic outs_t unknown_at(input int a, input int b = -1, input logic value = 1'bx);
    outs_t v;
    v    = SAFE;
    v[a] = value;
    if (b >= 0) v[b] = value;
    return v;
  endfunction

  initial begin
    #5  x_outs = unknown_at(OUT_R);      // before reset: not counted
    #5  x_outs = SAFE;
    #5  x_en = 1'b0;                     // armed
    #5  x_outs[OUT_E] = 1'bx;            // 1
    #10 x_outs[OUT_E] = 1'b0;
    #10 x_outs = unknown_at(TOP_R, HELD1);   // 2
    #10 x_outs = SAFE;
    #10 x_outs[IN_R] = 1'bz;             // 1
    #10 x_outs = SAFE;
    #10 x_outs = unknown_at(OUT_E_B, PD_B);  // 2
    #10 x_outs = SAFE;
    #10 x_outs[PD] = 1'bx;               // 1, then a clock pulse: 2
    #10 x_clk = 1'b1;
    #10 x_clk = 1'b0;
    #10 x_outs = SAFE;
    #10 x_outs[HELD2] = 1'bz;            // 1
    #10 x_outs = SAFE;
  end

  // ------------------------------------------------------------
  // Table replayed, clean and with planted slips
  // ------------------------------------------------------------
  // The replays stand in for dhow_seq, so these answers hold whatever the sequencer does. In
  // single mode B is down (pd_b high, its switches open); in dual mode it is up from pd release.
  logic  clk = 1'b0, en = 1'b0, rst_n = 1'b1;
  logic  late_safe = 1'b0;
  outs_t outs_clean = SAFE, outs_planted = SAFE;
  wire   arst_n = en & rst_n;
  int    edges = 0;

  initial begin
    #1;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  function automatic outs_t mode_level(input outs_t level, input int dual);
    if (dual == 0) begin
      level       = level & ~B_SWITCHES;
      level[PD_B] = 1'b1;
    end else
      level[PD_B] = level[PD];
    return level;
  endfunction

  function automatic outs_t table_level(input int e);
    if (e < planted.PD_EDGE) return SAFE;
    if (e < planted.T0_EDGE) return mode_level(planted.wake_level[e - planted.PD_EDGE], 0);
    return mode_level(planted.conv_level[0][0][(e - planted.T0_EDGE) % planted.period(0)], 0);
  endfunction

  function automatic int conv_edge(input int conversion, input int count);
    return planted.T0_EDGE + planted.period(0) * conversion + count;
  endfunction

  // pd one edge early at the first release (3), held 001 one edge late (3), az off two edges
  // late (level 2, overlap 1, step 1)
  function automatic outs_t slipped(input outs_t level, input int e);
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

  dhow_seq_check #(.NAME("planted")) planted (.clk, .rst_n, .en, .tint(2'd0), .dual(1'b0), .outs(outs_planted));

  // ------------------------------------------------------------
  // Read checker: Cf 2% high and the gain's sign turned, full scale
  // ------------------------------------------------------------
  real i_din = 0.0, vout, v_ctia, v_ctia_b, cf, cf_high, gain, gain_turned, offset, leak;

  dhow_ramp_rnm macro (
    .avdd(3.3), .dvdd(1.2), .vdet(1.0), .ibias(1e-6), .i_din, .csel0(1'b0), .csel1(1'b0),
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .drst(outs_clean[DRST]), .top_r(outs_clean[TOP_R]),
    .in_r(outs_clean[IN_R]), .out_r(outs_clean[OUT_R]), .top_e(outs_clean[TOP_E]),
    .in_e(outs_clean[IN_E]), .out_e(outs_clean[OUT_E]), .az(outs_clean[AZ]),
    .i_din_b(0.0), .csel_b0(1'b1), .csel_b1(1'b1), .pd_b(outs_clean[PD_B]), .top_r_b(outs_clean[TOP_R_B]),
    .in_r_b(outs_clean[IN_R_B]), .out_r_b(outs_clean[OUT_R_B]), .top_e_b(outs_clean[TOP_E_B]),
    .in_e_b(outs_clean[IN_E_B]), .out_e_b(outs_clean[OUT_E_B]), .vout, .v_ctia, .v_ctia_b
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
    .held(outs_clean[HELD2:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf, .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_cf_high")) read_cf_high (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD2:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf(cf_high), .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_turned")) read_turned (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD2:HELD0]), .csel(2'd0), .tint(2'd0), .i_din, .leak, .vout, .cf, .gain(gain_turned), .offset
  );

  // ------------------------------------------------------------
  // Table replayed at every tint, clean and with planted slips
  // ------------------------------------------------------------
  // tint is taken at each release. Conversions 0 to 3 run at tint 0 to 3 and conversion 4 at
  // tint 3. The planted replay takes tint at once in conversion 0, where tint is 1 for one edge
  // at its end sample (top_e held one edge, window 98: 2), and holds top_e one edge past the end
  // sample in conversion 1 (level 1, window 195: 2).
  logic  en_t = 1'b0;
  logic  [1:0] tint_t = 2'd0;
  outs_t outs_t_clean = SAFE, outs_t_planted = SAFE;
  int    t_edges = 0, t_base = -1, t_index = -1, t_tint = 0;

  function automatic outs_t tint_level(input int t, input int e, input int base);
    if (e < clean_t.PD_EDGE) return SAFE;
    if (e < clean_t.T0_EDGE) return mode_level(clean_t.wake_level[e - clean_t.PD_EDGE], 0);
    return mode_level(clean_t.conv_level[0][t][e - base], 0);
  endfunction

  function automatic outs_t tint_slipped(input outs_t level, input int e);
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

  dhow_seq_check #(.NAME("clean_t")) clean_t (.clk, .rst_n(1'b1), .en(en_t), .tint(tint_t), .dual(1'b0),
                                              .outs(outs_t_clean));
  dhow_seq_check #(.NAME("planted_t")) planted_t (.clk, .rst_n(1'b1), .en(en_t), .tint(tint_t), .dual(1'b0),
                                                  .outs(outs_t_planted));

  // ------------------------------------------------------------
  // Dual table replayed, clean and with planted slips
  // ------------------------------------------------------------
  // dual is high before en rises, so every conversion is dual at tint 0. The planted replay
  // releases pd_b one edge after pd (level 1, pd_b moved away from pd release 1, reset released
  // WAKE - 1 clocks after pd_b moved 1, B read after a wake of WAKE - 1 clocks 1), and in
  // conversion 1 reads B's end sample where its reset sample belongs and the other way round.
  // That swap gives 208 level failures: on each of the 22 edges of each read window out_r_b and
  // out_e_b (2), on 20 of them top_r_b and top_e_b (2), and on the 10 held edges held[1] and
  // held[0] (2).
  logic  en_d = 1'b0;
  outs_t outs_d_clean = SAFE, outs_d_planted = SAFE;
  int    d_edges = 0;

  function automatic outs_t dual_level(input int e);
    if (e < clean_d.PD_EDGE) return SAFE;
    if (e < clean_d.T0_EDGE) return mode_level(clean_d.wake_level[e - clean_d.PD_EDGE], 1);
    return mode_level(clean_d.conv_level[1][0][(e - clean_d.T0_EDGE) % clean_d.period(0, 1)], 1);
  endfunction

  function automatic outs_t dual_slipped(input outs_t level, input int e);
    int    k;
    outs_t moved;
    if (e == clean_d.PD_EDGE) level[PD_B] = 1'b1;
    k = e - clean_d.T0_EDGE - clean_d.period(0, 1) - clean_d.end_edge(0);
    if (k >= 72 && k < 128) begin
      moved = level;
      moved[OUT_R_B] = level[OUT_E_B];
      moved[OUT_E_B] = level[OUT_R_B];
      moved[TOP_R_B] = level[TOP_E_B];
      moved[TOP_E_B] = level[TOP_R_B];
      moved[HELD1]   = level[HELD0];
      moved[HELD0]   = level[HELD1];
      level = moved;
    end
    return level;
  endfunction

  always @(posedge clk) begin
    if (en_d === 1'b1) d_edges++;
    outs_d_clean   <= dual_level(d_edges);
    outs_d_planted <= dual_slipped(dual_level(d_edges), d_edges);
  end

  initial #271 en_d = 1'b1;

  dhow_seq_check #(.NAME("clean_d")) clean_d (.clk, .rst_n(1'b1), .en(en_d), .tint(2'd0), .dual(1'b1),
                                              .outs(outs_d_clean));
  dhow_seq_check #(.NAME("planted_d")) planted_d (.clk, .rst_n(1'b1), .en(en_d), .tint(2'd0), .dual(1'b1),
                                                  .outs(outs_d_planted));

  // Reads of both channels in dual mode, A at full scale on csel 0 and B at 40% on csel 2; B's
  // checker given A's setting and current (a swapped channel) fails on each of B's reads.
  real i_din_a_d = 0.0, i_din_b_d = 0.0, vout_d, v_ctia_d, v_ctia_b_d, cf_a_d, cf_b_d, leak_a_d, leak_b_d;

  dhow_ramp_rnm macro_d (
    .avdd(3.3), .dvdd(1.2), .vdet(1.0), .ibias(1e-6), .i_din(i_din_a_d), .csel0(1'b0), .csel1(1'b0),
    .pd(outs_d_clean[PD]), .rst(outs_d_clean[RST]), .drst(outs_d_clean[DRST]), .top_r(outs_d_clean[TOP_R]),
    .in_r(outs_d_clean[IN_R]), .out_r(outs_d_clean[OUT_R]), .top_e(outs_d_clean[TOP_E]),
    .in_e(outs_d_clean[IN_E]), .out_e(outs_d_clean[OUT_E]), .az(outs_d_clean[AZ]),
    .i_din_b(i_din_b_d), .csel_b0(1'b0), .csel_b1(1'b1), .pd_b(outs_d_clean[PD_B]),
    .top_r_b(outs_d_clean[TOP_R_B]), .in_r_b(outs_d_clean[IN_R_B]), .out_r_b(outs_d_clean[OUT_R_B]),
    .top_e_b(outs_d_clean[TOP_E_B]), .in_e_b(outs_d_clean[IN_E_B]), .out_e_b(outs_d_clean[OUT_E_B]),
    .vout(vout_d), .v_ctia(v_ctia_d), .v_ctia_b(v_ctia_b_d)
  );

  initial begin
    cf_a_d    = macro_d.CF0;
    cf_b_d    = macro_d.CF_B2;
    leak_a_d  = macro_d.I_LEAK;
    leak_b_d  = macro_d.I_LEAK_B;
    i_din_a_d = 1.2 * macro_d.CF0 / 10e-6;
    i_din_b_d = 0.4 * 1.2 * macro_d.CF_B2 / 10e-6;
  end

  dhow_seq_read_check #(.NAME("read_a_dual")) read_a_dual (
    .pd(outs_d_clean[PD]), .rst(outs_d_clean[RST]), .top_r(outs_d_clean[TOP_R]), .in_r(outs_d_clean[IN_R]),
    .top_e(outs_d_clean[TOP_E]), .in_e(outs_d_clean[IN_E]), .az(outs_d_clean[AZ]),
    .held(outs_d_clean[HELD2:HELD0]), .csel(2'd0), .tint(2'd0), .i_din(i_din_a_d), .leak(leak_a_d), .vout(vout_d),
    .cf(cf_a_d), .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_b_dual"), .CHANNEL(1)) read_b_dual (
    .pd(outs_d_clean[PD_B]), .rst(outs_d_clean[RST]), .top_r(outs_d_clean[TOP_R_B]), .in_r(outs_d_clean[IN_R_B]),
    .top_e(outs_d_clean[TOP_E_B]), .in_e(outs_d_clean[IN_E_B]), .az(outs_d_clean[AZ]),
    .held(outs_d_clean[HELD2:HELD0]), .csel(2'd2), .tint(2'd0), .i_din(i_din_b_d), .leak(leak_b_d), .vout(vout_d),
    .cf(cf_b_d), .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_b_swapped"), .CHANNEL(1)) read_b_swapped (
    .pd(outs_d_clean[PD_B]), .rst(outs_d_clean[RST]), .top_r(outs_d_clean[TOP_R_B]), .in_r(outs_d_clean[IN_R_B]),
    .top_e(outs_d_clean[TOP_E_B]), .in_e(outs_d_clean[IN_E_B]), .az(outs_d_clean[AZ]),
    .held(outs_d_clean[HELD2:HELD0]), .csel(2'd0), .tint(2'd0), .i_din(i_din_a_d), .leak(leak_a_d), .vout(vout_d),
    .cf(cf_a_d), .gain, .offset
  );

  // ------------------------------------------------------------
  // Mode changes replayed, clean and with planted slips
  // ------------------------------------------------------------
  // dual is low when en rises, raised at t0+50 of conversion 0 and dropped at t0+50 of
  // conversion 1, all at tint 0. So conversion 0 is single, pd_b falls at its t0+161 and its
  // wait follows; conversion 1 is dual (B up 85 clocks at its release), pd_b rises at its t0+229
  // and its wait follows; conversions 2 and 3 are single.
  //
  // planted_m keeps pd_b low through conversion 1's wait and raises it at the release of
  // conversion 2, as a sequencer that samples the mode at the release would: pd_b on the 85
  // edges from t0+229 to t0+313 (85), B's four track switches closed by the re-track from
  // t0+230, 231, 232 and 233 to t0+313 (84 + 83 + 82 + 81), pd_b moved away from a decision edge
  // (1), reset released 0 clocks after pd_b moved (1), and conversion 1 measured 314 clocks
  // with no mode change seen, where 234 is due (1): 418.
  //
  // planted_w leaves out conversion 0's wait, releasing at t0+166 five clocks after pd_b fell,
  // and en falls after t0+168 of that conversion: rst and drst off on three edges of the wait
  // (6), the release 166 clocks after the last where 246 is due (1), and 5 clocks after pd_b
  // moved (1): 8.
  logic  en_m = 1'b0, en_w = 1'b0, dual_m = 1'b0;
  outs_t outs_m_clean = SAFE, outs_m_planted = SAFE, outs_w_planted = SAFE;
  int    m_edges = 0, w_edges = 0;

  function automatic int mode_script(input int conversion);
    return conversion == 1 ? 1 : 0;
  endfunction

  // Levels after edge e since en rose; waits left out, or pd_b kept low to a release
  function automatic outs_t change_level(input int e, input logic waits, input logic late_pd_b);
    int    base, j, n, d, next, p;
    outs_t level;
    if (e < clean_m.PD_EDGE) return SAFE;
    if (e < clean_m.T0_EDGE) return mode_level(clean_m.wake_level[e - clean_m.PD_EDGE], 0);
    base = clean_m.T0_EDGE;
    j    = 0;
    forever begin
      d    = mode_script(j);
      next = mode_script(j + 1);
      p    = clean_m.period(0, d, waits && d != next);
      if (e < base + p) break;
      base += p;
      j++;
    end
    n     = e - base;
    level = clean_m.conv_level[d][0][n < clean_m.period(0, d) ? n : clean_m.period(0, d) - 1];
    if (n >= clean_m.decide_edge(0, d) && !(late_pd_b && d == 1)) return mode_level(level, next);
    return mode_level(level, d);
  endfunction

  always @(posedge clk) begin
    if (en_m === 1'b1) m_edges++;
    if (en_w === 1'b1) w_edges++;
    if (en_m === 1'b1) begin
      outs_m_clean   <= change_level(m_edges, 1'b1, 1'b0);
      outs_m_planted <= change_level(m_edges, 1'b1, 1'b1);
    end
    if (en_w === 1'b1) outs_w_planted <= change_level(w_edges, 1'b0, 1'b0);
  end

  always @(negedge en_w) begin
    w_edges = 0;
    outs_w_planted <= SAFE;
  end

  initial begin
    #271 begin en_m = 1'b1; en_w = 1'b1; end
    wait (m_edges == clean_m.T0_EDGE + 50);
    #20 dual_m = 1'b1;
    wait (w_edges == clean_m.T0_EDGE + clean_m.period(0) + 2);
    #20 en_w = 1'b0;
    wait (m_edges == clean_m.T0_EDGE + clean_m.period(0, 0, 1) + 50);
    #20 dual_m = 1'b0;
  end

  dhow_seq_check #(.NAME("clean_m")) clean_m (.clk, .rst_n(1'b1), .en(en_m), .tint(2'd0), .dual(dual_m),
                                              .outs(outs_m_clean));
  dhow_seq_check #(.NAME("planted_m")) planted_m (.clk, .rst_n(1'b1), .en(en_m), .tint(2'd0), .dual(dual_m),
                                                  .outs(outs_m_planted));
  dhow_seq_check #(.NAME("planted_w")) planted_w (.clk, .rst_n(1'b1), .en(en_w), .tint(2'd0), .dual(dual_m),
                                                  .outs(outs_w_planted));

  // ------------------------------------------------------------
  // Results
  // ------------------------------------------------------------
  initial begin
    #(271 + 100 * (planted.T0_EDGE + 2 * planted.period(0) + 60 + 25));
    expect_count("overlap pairs planted",        switches.overlap_failures, 13);
    expect_count("S/H steps of two or more",     switches.step_failures, 5);
    expect_count("unknown bits planted",         unknown.unknown, 10);
    expect_count("table slips, all failures",    planted.all_failures(), 12);
    expect_count("table slips, overlaps",        planted.switches.overlap_failures, 1);
    expect_count("table slips, S/H steps",       planted.switches.step_failures, 1);
    expect_count("reads checked",                read_exact.checked, 2);
    expect_count("read failures, exact",         read_exact.failures, 0);
    expect_count("read failures, Cf 2% high",    read_cf_high.failures, 2);
    expect_count("read failures, gain turned",   read_turned.failures, 2);

    // the dual replay runs on to conversion 3
    wait (d_edges == clean_d.T0_EDGE + 3 * clean_d.period(0, 1));
    #20;
    expect_count("dual replay, clean failures",  clean_d.all_failures(), 0);
    expect_count("dual replay, dual periods",    clean_d.period_checks[1], 3);
    expect_count("dual replay, B end reads",     clean_d.read_checks[3], 3);
    expect_count("dual replay, least B wake",    clean_d.dual_awake_min, clean_d.WAKE);
    expect_count("dual slips, all failures",     planted_d.all_failures(), 212);
    expect_count("dual slips, overlaps",         planted_d.switches.overlap_failures, 0);
    expect_count("dual reads checked, A",        read_a_dual.checked, 3);
    expect_count("dual reads checked, B",        read_b_dual.checked, 3);
    expect_count("dual read failures, A",        read_a_dual.failures, 0);
    expect_count("dual read failures, B",        read_b_dual.failures, 0);
    expect_count("dual read failures, B as A",   read_b_swapped.failures, 3);

    // the mode replay runs on to conversion 3
    wait (m_edges == clean_m.T0_EDGE + clean_m.period(0, 0, 1) + clean_m.period(0, 1, 1) + clean_m.period(0) + 20);
    #20;
    expect_count("mode replay, clean failures",  clean_m.all_failures(), 0);
    expect_count("mode replay, single periods",  clean_m.period_checks[0], 2);
    expect_count("mode replay, dual periods",    clean_m.period_checks[1], 1);
    expect_count("mode replay, to dual",         clean_m.mode_changes_seen[1][0], 1);
    expect_count("mode replay, to single",       clean_m.mode_changes_seen[0][0], 1);
    expect_count("mode replay, decisions",       clean_m.decisions, 3);
    expect_count("mode replay, B end reads",     clean_m.read_checks[3], 1);
    expect_count("mode replay, least B wake",    clean_m.dual_awake_min, clean_m.WAKE + 5);
    expect_count("pd_b at a release, all",       planted_m.all_failures(), 418);
    expect_count("pd_b at a release, pd_b",      planted_m.pd_b_failures, 1);
    expect_count("pd_b at a release, waits",     planted_m.wait_failures, 1);
    expect_count("pd_b at a release, periods",   planted_m.period_failures, 1);
    expect_count("missing wait, all failures",   planted_w.all_failures(), 8);
    expect_count("missing wait, waits",          planted_w.wait_failures, 1);
    expect_count("missing wait, periods",        planted_w.period_failures, 1);
    expect_count("missing wait, pd_b",           planted_w.pd_b_failures, 0);

    // the tint replay runs on to conversion 4
    wait (t_index == 4 && t_edges - t_base == 100);
    expect_count("tint replay, clean failures",  clean_t.all_failures(), 0);
    expect_count("tint replay, conversions",     clean_t.conv_index + 1, 5);
    expect_count("tint replay, windows tint 0",  clean_t.window_checks[0], 1);
    expect_count("tint replay, windows tint 1",  clean_t.window_checks[1], 1);
    expect_count("tint replay, windows tint 2",  clean_t.window_checks[2], 1);
    expect_count("tint replay, windows tint 3",  clean_t.window_checks[3], 1);
    expect_count("tint replay, periods",         clean_t.period_checks[0], 4);
    expect_count("tint slips, all failures",     planted_t.all_failures(), 4);
    expect_count("tint slips, windows",          planted_t.window_failures, 2);
    if (misses == 0) $display("self-test passed");
    else             $display("self-test missed %0d known answers", misses);
    $finish;
  end

endmodule
