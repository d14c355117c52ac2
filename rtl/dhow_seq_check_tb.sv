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
    return planted.conv_level[(e - planted.T0_EDGE) % planted.PERIOD];
  endfunction

  function automatic int conv_edge(input int conversion, input int count);
    return planted.T0_EDGE + planted.PERIOD * conversion + count;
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

  dhow_seq_check #(.NAME("planted")) planted (.clk, .rst_n, .en, .outs(outs_planted));

  // ------------------------------------------------------------
  // Read checker: Cf 2% high and the gain's sign turned, full scale
  // ------------------------------------------------------------
  real i_din = 0.0, vout, v_ctia, cf, cf_high, gain, gain_turned, offset;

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
    i_din       = 1.2 * macro.CF0 / 10e-6;
  end

  dhow_seq_read_check #(.NAME("read_exact")) read_exact (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .i_din, .vout, .cf, .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_cf_high")) read_cf_high (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .i_din, .vout, .cf(cf_high), .gain, .offset
  );
  dhow_seq_read_check #(.NAME("read_turned")) read_turned (
    .pd(outs_clean[PD]), .rst(outs_clean[RST]), .top_r(outs_clean[TOP_R]), .in_r(outs_clean[IN_R]),
    .top_e(outs_clean[TOP_E]), .in_e(outs_clean[IN_E]), .az(outs_clean[AZ]),
    .held(outs_clean[HELD1:HELD0]), .csel(2'd0), .i_din, .vout, .cf, .gain(gain_turned), .offset
  );

  // ------------------------------------------------------------
  // Results
  // ------------------------------------------------------------
  initial begin
    #(271 + 100 * (3 + 150 + 2 * 166 + 60 + 25));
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
    if (misses == 0) $display("self-test passed");
    else             $display("self-test missed %0d known answers", misses);
    $finish;
  end

endmodule
