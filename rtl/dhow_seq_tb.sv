// ------------------------------------------------------------
// dhow_seq_tb.sv : self-checking bench of dhow_seq with the model
// ------------------------------------------------------------
`timescale 1ns/1ps

// ------------------------------------------------------------
// One sequencer from an unknown start, inputs in a given order
// ------------------------------------------------------------
module dhow_seq_start #(
  parameter NAME = "start",
  parameter real CLOCK_AT    = -1.0,   // ns, clock follows the source from here, X before
  parameter real EN_LOW_AT   = -1.0,   // ns, negative for never
  parameter real RST_LOW_AT  = -1.0,
  parameter real RST_HIGH_AT = -1.0,
  parameter real EN_HIGH_AT  = -1.0,
  parameter real TINT_AT     = 1000.0, // ns, tint known from here (before the first release)
  parameter int  TINT        = 0,
  parameter real DUAL_AT     = 250.0,  // ns, dual known from here (before en and rst_n are both high)
  parameter int  DUAL        = 0,
  parameter int  RUN_EDGES   = 3000    // source edges, then the clock stops: three conversions or more
) (
  input logic clk_src
);

  logic        clock_known = 1'b0;
  logic        running     = 1'b1;
  int          edges       = 0;
  logic        en = 1'bx, rst_n = 1'bx;
  logic [1:0]  tint = 2'bxx;
  logic        dual = 1'bx;
  logic [19:0] outs;
  wire         clk = clock_known ? clk_src & running : 1'bx;

  // Stopped while the source is low, so no runt edge is made
  always @(negedge clk_src) if (++edges >= RUN_EDGES) running = 1'b0;

  initial if (CLOCK_AT >= 0.0)    #(CLOCK_AT)    clock_known = 1'b1;
  initial                         #(TINT_AT)     tint = 2'(TINT);
  initial                         #(DUAL_AT)     dual = DUAL != 0;
  initial if (EN_LOW_AT >= 0.0)   #(EN_LOW_AT)   en = 1'b0;
  initial if (RST_LOW_AT >= 0.0)  #(RST_LOW_AT)  rst_n = 1'b0;
  initial if (RST_HIGH_AT >= 0.0) #(RST_HIGH_AT) rst_n = 1'b1;
  initial if (EN_HIGH_AT >= 0.0)  #(EN_HIGH_AT)  en = 1'b1;

  dhow_seq sequencer (
    .clk, .rst_n, .en, .tint, .dual,
    .pd(outs[19]), .rst(outs[18]), .drst(outs[17]), .top_r(outs[16]), .in_r(outs[15]), .out_r(outs[14]),
    .top_e(outs[13]), .in_e(outs[12]), .out_e(outs[11]), .az(outs[10]), .held(outs[9:7]),
    .pd_b(outs[6]), .top_r_b(outs[5]), .in_r_b(outs[4]), .out_r_b(outs[3]), .top_e_b(outs[2]),
    .in_e_b(outs[1]), .out_e_b(outs[0])
  );

  dhow_seq_check   #(.NAME(NAME)) check   (.clk, .rst_n, .en, .tint, .dual, .outs);
  dhow_seq_x_count #(.NAME(NAME)) unknown (.clk, .rst_n, .en, .outs);

endmodule

// ------------------------------------------------------------
// Bench
// ------------------------------------------------------------
module dhow_seq_tb;
  import dhow_seq_bits::*;

  localparam real AVDD       = 3.3;
  localparam real DVDD       = 1.2;
  localparam real VDET       = 1.0;
  localparam real IBIAS      = 1e-6;
  localparam real FULL_SCALE = 1.2;      // V
  localparam real RAMP       = 10e-6;    // s, full-scale ramp at tint 0
  localparam int  WATCHDOG   = 300000;   // clock source edges; the stimulus takes about 225000 at a wake of 80

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f us bench: %s", $realtime / 1000.0, what);
  endtask

  // ------------------------------------------------------------
  // Clock, 10 MHz, gated; unknown until the bench defines it
  // ------------------------------------------------------------
  logic clk_src = 1'b0, clk_run = 1'b0, clk_known = 1'b0;
  wire  clk = clk_known ? (clk_src & clk_run) : 1'bx;

  initial begin
    #1;
    forever begin
      clk_src = 1'b1;
      #50 clk_src = 1'b0;
      #50;
    end
  end

  // ------------------------------------------------------------
  // Sequencer, model and checkers
  // ------------------------------------------------------------
  logic        en = 1'bx, rst_n = 1'bx, dual = 1'bx;
  logic [1:0]  csel = 2'bxx, csel_b = 2'bxx, tint = 2'bxx;
  logic        pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az;
  logic        pd_b, top_r_b, in_r_b, out_r_b, top_e_b, in_e_b, out_e_b;
  logic [2:0]  held;
  wire  [19:0] outs = {pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az, held,
                       pd_b, top_r_b, in_r_b, out_r_b, top_e_b, in_e_b, out_e_b};
  real         i_din = 0.0, i_din_b = 0.0, vout, v_ctia, v_ctia_b;

  dhow_seq sequencer (
    .clk, .rst_n, .en, .tint, .dual, .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az,
    .held, .pd_b, .top_r_b, .in_r_b, .out_r_b, .top_e_b, .in_e_b, .out_e_b
  );

  dhow_ramp_rnm macro (
    .avdd(AVDD), .dvdd(DVDD), .vdet(VDET), .ibias(IBIAS), .i_din, .csel0(csel[0]), .csel1(csel[1]),
    .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az,
    .i_din_b, .csel_b0(csel_b[0]), .csel_b1(csel_b[1]), .pd_b, .top_r_b, .in_r_b, .out_r_b, .top_e_b,
    .in_e_b, .out_e_b, .vout, .v_ctia, .v_ctia_b
  );

  dhow_seq_check   #(.NAME("main")) check   (.clk, .rst_n, .en, .tint, .dual, .outs);
  dhow_seq_x_count #(.NAME("main")) unknown (.clk, .rst_n, .en, .outs);

  function automatic real feedback(input logic [1:0] setting);
    case (setting)
      2'd0:    return macro.CF0;
      2'd1:    return macro.CF1;
      2'd2:    return macro.CF2;
      default: return macro.CF3;
    endcase
  endfunction

  function automatic real feedback_b(input logic [1:0] setting);
    case (setting)
      2'd0:    return macro.CF_B0;
      2'd1:    return macro.CF_B1;
      2'd2:    return macro.CF_B2;
      default: return macro.CF_B3;
    endcase
  endfunction

  real cf = 0.0, cf_b = 0.0, gain = 0.0, offset = 0.0, leak = 0.0, leak_b = 0.0;

  always @(csel)   cf   = feedback(csel);
  always @(csel_b) cf_b = feedback_b(csel_b);

  initial begin
    gain   = macro.GAIN_E;
    offset = macro.OFFS_R - macro.OFFS_E;
    leak   = macro.I_LEAK;
    leak_b = macro.I_LEAK_B;
  end

  dhow_seq_read_check #(.NAME("read"), .FULL_SCALE(FULL_SCALE), .RAMP(RAMP)) reads (
    .pd, .rst, .top_r, .in_r, .top_e, .in_e, .az, .held, .csel, .tint, .i_din, .leak, .vout, .cf, .gain, .offset
  );

  dhow_seq_read_check #(.NAME("read_b"), .CHANNEL(1), .FULL_SCALE(FULL_SCALE), .RAMP(RAMP)) reads_b (
    .pd(pd_b), .rst, .top_r(top_r_b), .in_r(in_r_b), .top_e(top_e_b), .in_e(in_e_b), .az, .held, .csel(csel_b),
    .tint, .i_din(i_din_b), .leak(leak_b), .vout, .cf(cf_b), .gain, .offset
  );

  // ------------------------------------------------------------
  // Start orders from unknown inputs and clock
  // ------------------------------------------------------------
  dhow_seq_start #(.NAME("en_first"), .EN_LOW_AT(20), .CLOCK_AT(30), .RST_HIGH_AT(45),
                   .EN_HIGH_AT(571), .TINT(1), .DUAL(1)) en_first (.clk_src);
  dhow_seq_start #(.NAME("rst_n_first"), .RST_LOW_AT(10), .CLOCK_AT(150), .EN_HIGH_AT(240),
                   .RST_HIGH_AT(671), .TINT(2)) rst_n_first (.clk_src);
  dhow_seq_start #(.NAME("clock_first"), .CLOCK_AT(0), .RST_LOW_AT(420), .EN_LOW_AT(520),
                   .RST_HIGH_AT(620), .EN_HIGH_AT(771), .TINT(3), .DUAL(1)) clock_first (.clk_src);
  dhow_seq_start #(.NAME("together"), .EN_LOW_AT(5), .RST_LOW_AT(5), .CLOCK_AT(5),
                   .EN_HIGH_AT(321), .RST_HIGH_AT(471)) together (.clk_src);
  dhow_seq_start #(.NAME("clock_last"), .EN_LOW_AT(50), .RST_HIGH_AT(100), .EN_HIGH_AT(300),
                   .CLOCK_AT(421), .TINT(1), .DUAL(1)) clock_last (.clk_src);

  // ------------------------------------------------------------
  // Stimulus steps
  // ------------------------------------------------------------
  int en_cases  [4];
  int rst_cases [3];
  int csel_high = 0, csel_low = 0;
  int tint_changes = 0;
  int dual_changes = 0;
  int mode_checks  = 0;

  function automatic int wake_at(input int count);
    return check.PD_EDGE + count;
  endfunction

  // Positions at tint 0, every conversion since en rose in one mode
  function automatic int conv_at(input int conversion, input int count, input int mode = 0);
    return check.T0_EDGE + check.period(0, mode) * conversion + count;
  endfunction

  // Half a nanosecond after the target edge, once the checker has counted it
  task automatic reach(input int target);
    if (check.release_edges > target)
      fail($sformatf("stimulus asked for release edge %0d at edge %0d", target, check.release_edges));
    while (check.release_edges < target) begin
      @(posedge clk);
      #0.5;
    end
  endtask

  // Half a nanosecond after an edge of a conversion, at any tint
  task automatic reach_conv(input int conversion, input int count);
    while (check.conv_index != conversion || check.release_edges - check.conv_base != count) begin
      if (check.conv_index > conversion
          || (check.conv_index == conversion && check.release_edges - check.conv_base > count)) begin
        fail($sformatf("stimulus asked for conversion %0d t0+%0d at conversion %0d t0+%0d", conversion, count,
                       check.conv_index, check.release_edges - check.conv_base));
        return;
      end
      @(posedge clk);
      #0.5;
    end
  endtask

  // Full scale at a setting and tint: 1.2 V over the ramp from release to the end sample
  task automatic set_input(input int setting, input real fraction, input int scale_tint = 0);
    csel  = 2'(setting);
    i_din = fraction * FULL_SCALE * feedback(2'(setting)) / RAMP
            * real'(check.end_edge(0)) / real'(check.end_edge(scale_tint));
    $display("input %0.4f us: csel %0d, %0.0f%% of full scale at tint %0d, %.4e A, en %b", $realtime / 1000.0,
             setting, 100.0 * fraction, scale_tint, i_din, en);
  endtask

  // Channel B's input, as A's
  task automatic set_input_b(input int setting, input real fraction, input int scale_tint = 0);
    csel_b  = 2'(setting);
    i_din_b = fraction * FULL_SCALE * feedback_b(2'(setting)) / RAMP
              * real'(check.end_edge(0)) / real'(check.end_edge(scale_tint));
    $display("input %0.4f us: csel_b %0d, %0.0f%% of full scale at tint %0d, %.4e A, en %b", $realtime / 1000.0,
             setting, 100.0 * fraction, scale_tint, i_din_b, en);
  endtask

  task automatic set_dual(input logic value, input string when);
    #20 dual = value;
    dual_changes++;
    $display("dual %0.4f us: %b, %s", $realtime / 1000.0, value, when);
  endtask

  // Conversions since en and rst_n rose, seen by the bench from rst and held alone: each one's
  // release, and whether it read channel B
  localparam int MODE_RECORD = 1024;
  logic b_read_in [MODE_RECORD];
  real  release_at[MODE_RECORD];
  int   seen_conv = -1;            // conversions begun since en and rst_n rose, from rst's falls
  wire  b_reset_read = held == 3'b101;

  always @(negedge rst) if (pd === 1'b0) begin
    seen_conv++;
    if (seen_conv < MODE_RECORD) release_at[seen_conv] = $realtime;
  end

  always @(posedge b_reset_read)
    if (seen_conv >= 0 && seen_conv < MODE_RECORD) b_read_in[seen_conv] = 1'b1;

  always @(negedge check.arst_n) begin
    seen_conv = -1;
    for (int k = 0; k < MODE_RECORD; k++) b_read_in[k] = 1'b0;
  end

  // A conversion's mode, and its clocks to the next release at its tint, a wake longer when the
  // next conversion's mode differs; checked once the next has begun
  task automatic expect_conv(input int conversion, input logic want_dual, input logic want_next, input int t,
                             input string what);
    int length, due;
    while (seen_conv <= conversion && check.arst_n === 1'b1) begin
      @(posedge clk);
      #0.5;
    end
    mode_checks++;
    due = check.period(t, want_dual, want_dual != want_next);
    if (seen_conv <= conversion || conversion + 1 >= MODE_RECORD)
      fail($sformatf("conversion %0d did not end (%s)", conversion, what));
    else begin
      if (b_read_in[conversion] !== want_dual && want_dual)
        fail($sformatf("conversion %0d did not read channel B (%s)", conversion, what));
      else if (b_read_in[conversion] !== want_dual)
        fail($sformatf("conversion %0d read channel B (%s)", conversion, what));
      length = int'((release_at[conversion + 1] - release_at[conversion]) / 100.0);
      if (length != due)
        fail($sformatf("conversion %0d lasted %0d clocks to the next release, %0d are due (%s)", conversion,
                       length, due, what));
    end
  endtask

  // Conversions whose mode and length are due, checked in order once each has ended
  int pending_conv[$], pending_mode[$], pending_next[$];

  task automatic plan(input int conversion, input int mode, input int next);
    pending_conv.push_back(conversion);
    pending_mode.push_back(mode);
    pending_next.push_back(next);
  endtask

  task automatic settle(input int upto);
    while (pending_conv.size() > 0 && pending_conv[0] < upto) begin
      expect_conv(pending_conv[0], pending_mode[0] != 0, pending_next[0] != 0, 0, "mode sweep");
      void'(pending_conv.pop_front());
      void'(pending_mode.pop_front());
      void'(pending_next.pop_front());
    end
  endtask

  // dual changed at one clock of each conversion at tint 0, each way in turn, until every clock
  // of a single and of a dual conversion has had its change; ends in dual mode at the returned
  // conversion. dual_r at the decision edge sets the next conversion's mode, so a change up to
  // two clocks before that edge acts at the next conversion, after the wait, and a later one at
  // the conversion after that.
  int sweep_tests[2];

  task automatic sweep_modes(output int conversion);
    int mode, count;
    int next_count[2];
    next_count[0] = 0;
    next_count[1] = 0;
    conversion    = check.conv_index + 1;
    mode          = dual === 1'b1;
    while (next_count[0] < check.period(0, 0) || next_count[1] < check.period(0, 1) || mode == 0) begin
      count = 0;
      if (next_count[mode] < check.period(0, mode)) begin
        count = next_count[mode];
        next_count[mode]++;
        sweep_tests[mode]++;
      end
      settle(conversion);
      reach_conv(conversion, count);
      #20 dual = mode == 0;
      dual_changes++;
      if (count <= check.decide_edge(0, mode) - 2) begin
        plan(conversion, mode, !mode);
        conversion += 1;
      end else begin
        plan(conversion, mode, mode);
        plan(conversion + 1, mode, !mode);
        conversion += 2;
      end
      mode = !mode;
    end
    settle(conversion);
  endtask

  task automatic set_tint(input int value, input string when);
    #20 tint = 2'(value);
    tint_changes++;
    $display("tint %0.4f us: %0d, %s", $realtime / 1000.0, value, when);
  endtask

  // Restart only while the source is low, so no runt edge is made
  task automatic clock_on();
    @(negedge clk_src);
    #10 clk_run = 1'b1;
  endtask

  // en low, then the clock stopped, four orders
  task automatic en_off(input int order);
    case (order)
      0: begin #20 en = 1'b0; clk_run = 1'b0; end
      1: begin #70 en = 1'b0; repeat (4) @(posedge clk); #20 clk_run = 1'b0; end
      2: begin #60 clk_run = 1'b0; #300 en = 1'b0; end
      default: begin #70 en = 1'b0; #5 clk_run = 1'b0; end
    endcase
  endtask

  // Clock restarted and en released, four orders
  task automatic en_on(input int order);
    case (order)
      0: begin #1500; clock_on(); repeat (4) @(posedge clk); #70 en = 1'b1; end
      1: begin #1000 en = 1'b1; #500; clock_on(); end
      2: begin #1200 en = 1'b1; #400; clock_on(); end
      default: begin #2000; @(negedge clk_src); #10 begin clk_run = 1'b1; en = 1'b1; end end
    endcase
  endtask

  // en or rst_n dropped at t0+count of conversion 0, in mode m since en rose, after dual has
  // turned at its t0+50: around the decision edge or in the wait. dual is set back to m while the
  // sequencer is reset (through en after a rst_n case), so every case starts in mode m.
  int wait_drops_en = 0, wait_drops_rst = 0;

  task automatic drop_in_change(input int m, input int count, input int order, input logic by_rst);
    reach_conv(0, 50);
    set_dual(m == 0, "for a drop around the mode change");
    reach_conv(0, count);
    if (by_rst) begin
      if (count >= check.period(0, m)) wait_drops_rst++;
      rst_case(check.release_edges, order % 3);
      en_case(check.release_edges + 5, order % 4, -1, 0.0, m);
    end else begin
      if (count >= check.period(0, m)) wait_drops_en++;
      en_off(order % 4);
      set_dual(m != 0, "while en is low");
      en_on(order % 4);
      en_cases[order % 4]++;
    end
  endtask

  // en dropped at a position; a new setting or mode while en is low if one is given
  task automatic en_case(input int target, input int order, input int setting = -1, input real fraction = 0.0,
                         input int mode = -1);
    reach(target);
    en_off(order);
    if (setting >= 0) begin
      set_input(setting, fraction);
      csel_low++;
    end
    if (mode >= 0) set_dual(mode != 0, "while en is low");
    en_on(order);
    en_cases[order]++;
  endtask

  // rst_n pulled low at a position, three orders
  task automatic rst_case(input int target, input int order);
    reach(target);
    case (order)
      0: begin #70 rst_n = 1'b0; repeat (3) @(posedge clk); #70 rst_n = 1'b1; end
      1: begin #20 rst_n = 1'b0; #40 clk_run = 1'b0; #1000 rst_n = 1'b1; #300; clock_on(); end
      default: begin #70 rst_n = 1'b0; #100 en = 1'b0; #100 rst_n = 1'b1; #100 en = 1'b1; end
    endcase
    rst_cases[order]++;
  endtask

  // Next setting while en is high, the CTIA in reset
  task automatic change_high(input int conversion, input int count, input int setting, input real fraction);
    reach(conv_at(conversion, count));
    #20 set_input(setting, fraction);
    csel_high++;
  endtask

  // ------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------
  real levels[3];
  int  positions[$];

  // Positions of the en and rst_n cases
  int  wake_counts[10];
  int  conv_counts[40]     = '{0, 1, 2, 3, 4, 5, 50, 98, 99, 100, 101, 102, 103, 104, 105, 110, 114,
                               115, 120, 124, 125, 126, 127, 130, 136, 137, 138, 139, 145, 148, 149,
                               150, 158, 159, 160, 161, 162, 163, 164, 165};
  int  rst_wake_counts[3];
  int  rst_conv_counts[11] = '{2, 3, 50, 101, 110, 118, 130, 145, 152, 160, 163};
  int  change_counts[7];
  int  conversion;

  // Settings of A and B at each tint in dual mode
  int  tint_setting  [4] = '{1, 3, 0, 2};
  real tint_level    [4] = '{1.0, 0.9, 0.2, 0.7};
  int  tint_setting_b[4] = '{2, 1, 3, 0};
  real tint_level_b  [4] = '{0.1, 0.4, 1.0, 0.9};

  initial begin
    levels[0] = 0.1;
    levels[1] = 0.5;
    levels[2] = 1.0;
    wake_counts     = '{0, 1, 2, 3, 4, 5, check.WAKE / 4, check.WAKE / 2, check.WAKE - 2, check.WAKE - 1};
    rst_wake_counts = '{0, check.WAKE * 2 / 5, check.WAKE - 1};

    // Unknown start, reset by en, then the clock
    #30 en = 1'b0;
    #10 rst_n = 1'b1;
    tint = 2'd0;
    dual = 1'b0;
    set_input(0, levels[0]);
    set_input_b(3, 0.0);
    #60 begin clk_known = 1'b1; clk_run = 1'b1; end
    repeat (5) @(posedge clk);
    #70 en = 1'b1;

    // One burst: every setting at three levels, changed with en high
    for (int k = 0; k < 11; k++)
      change_high(k, k % 3 == 0 ? 163 : k % 3 == 1 ? 130 : 103, (k + 1) / 3, levels[(k + 1) % 3]);

    // Settings changed with en low, then again with en high
    en_case(conv_at(11, 163), 2, 2, 0.5);
    change_high(0, 163, 1, 1.0);
    en_case(conv_at(1, 163), 0, 3, 0.1);
    change_high(0, 130, 0, 0.5);
    en_case(conv_at(1, 163), 1, 0, 1.0);
    change_high(0, 103, 3, 0.5);
    en_case(conv_at(1, 100), 3, 1, 0.5);

    // Integration time: tint changed in the wake, inside a conversion, between conversions,
    // on either side of a release and while en is low; each takes effect at the next release
    set_tint(1, "in the wake: conversion 0 at tint 1");
    set_input(1, 0.9, 1);
    reach_conv(0, 50);
    set_tint(3, "inside conversion 0: no effect on it");
    set_input(1, 0.5, 3);
    reach_conv(1, check.end_edge(3) + 30);
    set_tint(2, "between conversions 1 and 2");
    set_input(1, 1.0, 2);
    reach_conv(2, 0);
    set_tint(0, "just after the release of conversion 2: no effect on it");
    reach_conv(2, check.end_edge(2) + 30);
    set_input(2, 0.7, 0);
    reach_conv(3, check.period(0) - 1);
    set_tint(3, "just before the release of conversion 4");
    set_input(0, 1.0, 3);
    reach_conv(5, check.end_edge(3));
    en_off(1);
    set_tint(2, "while en is low");
    set_input(2, 0.5, 2);
    en_on(1);
    reach_conv(0, 300);
    en_off(2);
    set_tint(0, "while en is low");
    set_input(3, 1.0, 0);
    en_on(2);

    // en dropped in every state, the clock stopped while it is low
    positions = '{0, 1, 2};
    foreach (wake_counts[k]) positions.push_back(wake_at(wake_counts[k]));
    foreach (conv_counts[k]) positions.push_back(conv_at(0, conv_counts[k]));
    positions.push_back(conv_at(1, 0));
    positions.push_back(conv_at(1, 3));
    positions.push_back(conv_at(1, 120));
    positions.push_back(conv_at(1, 150));
    positions.push_back(conv_at(2, 60));
    foreach (positions[k]) en_case(positions[k], k % 4);

    // rst_n pulled low in the wake and mid-conversion
    positions = '{1};
    foreach (rst_wake_counts[k]) positions.push_back(wake_at(rst_wake_counts[k]));
    foreach (rst_conv_counts[k]) positions.push_back(conv_at(0, rst_conv_counts[k]));
    positions.push_back(conv_at(1, 0));
    foreach (positions[k]) rst_case(positions[k], k % 3);

    // ------------------------------------------------------------
    // Dual mode: B on other settings and currents than A's
    // ------------------------------------------------------------
    reach(conv_at(1, 130));
    set_input(1, 0.6);
    set_input_b(2, 0.8);
    sweep_modes(conversion);

    // Mode changes at every tint, both ways, with B read at every tint; settings changed once
    // both samples are taken
    for (int t = 1; t < 4; t++) begin
      reach_conv(conversion, check.end_edge(t - 1) + 40);
      set_tint(t, "dual conversions at the next tint");
      set_input(tint_setting[t], tint_level[t], t);
      set_input_b(tint_setting_b[t], tint_level_b[t], t);
      reach_conv(conversion + 1, 50);
      expect_conv(conversion, 1'b1, 1'b1, t - 1, "dual held");
      set_dual(1'b0, "inside a dual conversion: the wait, then single");
      reach_conv(conversion + 2, 50);
      expect_conv(conversion + 1, 1'b1, 1'b0, t, "dual dropped inside it");
      set_dual(1'b1, "inside a single conversion: the wait, then dual");
      reach_conv(conversion + 3, 0);
      expect_conv(conversion + 2, 1'b0, 1'b1, t, "dual raised inside it");
      conversion += 3;
    end
    reach_conv(conversion, check.end_edge(3) + 40);
    set_tint(0, "dual conversions at tint 0");
    set_input(tint_setting[0], tint_level[0]);
    set_input_b(tint_setting_b[0], tint_level_b[0]);
    expect_conv(conversion, 1'b1, 1'b1, 3, "dual held");

    // Mode set while en is low; dual raised in the wake, and seen or not at pd release
    en_case(check.release_edges + 5, 0, -1, 0.0, 0);
    reach(wake_at(10));
    set_dual(1'b1, "in the wake: conversion 0 single, then the wait");
    expect_conv(0, 1'b0, 1'b1, 0, "dual raised in the wake");
    expect_conv(1, 1'b1, 1'b1, 0, "B up from the decision of conversion 0");
    en_off(3);
    set_dual(1'b0, "while en is low");
    en_on(3);
    reach(check.PD_EDGE - 2);
    set_dual(1'b1, "registered at the edge before pd release");
    expect_conv(0, 1'b1, 1'b1, 0, "dual seen at pd release");
    en_off(3);
    set_dual(1'b0, "while en is low");
    en_on(3);
    reach(check.PD_EDGE - 1);
    set_dual(1'b1, "registered at pd release: conversion 0 single, then the wait");
    expect_conv(0, 1'b0, 1'b1, 0, "dual registered too late for pd release");
    expect_conv(1, 1'b1, 1'b1, 0, "B up from the decision of conversion 0");

    // en and rst_n dropped around the decision edge and in the wait, both ways, the clock
    // stopped while en is low
    for (int m = 0; m < 2; m++) begin
      en_case(check.release_edges + 5, m, -1, 0.0, m);
      change_counts = '{check.decide_edge(0, m) - 1, check.decide_edge(0, m), check.decide_edge(0, m) + 1,
                        check.period(0, m), check.period(0, m) + 1, check.period(0, m) + check.WAKE / 2,
                        check.period(0, m) + check.WAKE - 1};
      foreach (change_counts[k]) drop_in_change(m, change_counts[k], k, 1'b0);
      drop_in_change(m, check.decide_edge(0, m), 0, 1'b1);
      drop_in_change(m, check.period(0, m), 1, 1'b1);
      drop_in_change(m, check.period(0, m) + check.WAKE - 1, 2, 1'b1);
    end

    // en dropped in the wake and at every clock of one dual conversion, the clock stopped while it is low
    positions = '{check.release_edges + 5};
    foreach (wake_counts[k]) positions.push_back(wake_at(wake_counts[k]));
    for (int c = 0; c < check.period(0, 1); c++) positions.push_back(conv_at(0, c, 1));
    positions.push_back(conv_at(1, 0, 1));
    positions.push_back(conv_at(1, 3, 1));
    foreach (positions[k]) en_case(positions[k], k % 4);

    // rst_n pulled low in a dual conversion
    positions = '{};
    foreach (rst_conv_counts[k]) positions.push_back(conv_at(0, rst_conv_counts[k], 1));
    positions.push_back(conv_at(0, 175, 1));
    positions.push_back(conv_at(0, 200, 1));
    positions.push_back(conv_at(0, 230, 1));
    foreach (positions[k]) rst_case(positions[k], k % 3);

    // A last dual conversion after the final release
    reach(conv_at(1, 10, 1));
    finish_run(1'b1);
  end

  // ------------------------------------------------------------
  // Watchdog, on the free-running source
  // ------------------------------------------------------------
  int source_edges = 0;

  always @(posedge clk_src) begin
    source_edges++;
    if (source_edges > WATCHDOG) begin
      fail($sformatf("watchdog: stimulus not at its end after %0d clock edges", WATCHDOG));
      finish_run(1'b0);
    end
  end

  // ------------------------------------------------------------
  // Figures
  // ------------------------------------------------------------
  task automatic reached_two(input string name, input int conversions, inout int misses);
    if (conversions < 2) begin
      misses++;
      $display("FAIL %0.4f us %s: %0d conversions after reset, the unknown test needs two", $realtime / 1000.0, name,
               conversions);
    end
  endtask

  task automatic finish_run(input logic complete);
    int total, unknown_bits, misses;

    if (complete && reads.checked != check.reads_due)
      fail($sformatf("%0d end reads checked, the table gives %0d", reads.checked, check.reads_due));
    if (complete && reads_b.checked != check.reads_due_b)
      fail($sformatf("%0d B end reads checked, the table gives %0d", reads_b.checked, check.reads_due_b));
    if (complete)
      for (int t = 0; t < 4; t++) begin
        if (check.window_checks[t] == 0 || reads.by_tint[t] == 0)
          fail($sformatf("no conversion at tint %0d was measured and read", t));
        if (reads_b.by_tint[t] == 0)
          fail($sformatf("no dual conversion at tint %0d read channel B", t));
        if (reads_b.by_setting[t] == 0)
          fail($sformatf("no dual conversion read channel B at csel_b %0d", t));
      end
    if (complete && check.dual_awake_min != check.WAKE)
      fail($sformatf("the least wake of B at a dual release was %0d clocks, the boundary case gives %0d",
                     check.dual_awake_min, check.WAKE));
    if (complete) begin
      for (int t = 0; t < 4; t++)
        for (int d = 0; d < 2; d++)
          if (check.mode_changes_seen[d][t] == 0 || check.mode_changes_seen[d][t] != check.mode_changes_due[d][t])
            fail($sformatf("mode changes to dual %0d at tint %0d: %0d seen at a decision edge, %0d decided",
                           d, t, check.mode_changes_seen[d][t], check.mode_changes_due[d][t]));
      if (sweep_tests[0] != check.period(0, 0) || sweep_tests[1] != check.period(0, 1))
        fail($sformatf("dual changed at %0d clocks of a single and %0d of a dual conversion, not %0d and %0d",
                       sweep_tests[0], sweep_tests[1], check.period(0, 0), check.period(0, 1)));
      if (check.entries_en[3] != wait_drops_en || check.entries_rst[3] != wait_drops_rst || wait_drops_en == 0
          || wait_drops_rst == 0)
        fail($sformatf("en dropped %0d times and rst_n %0d times in a wait, the stimulus gives %0d and %0d",
                       check.entries_en[3], check.entries_rst[3], wait_drops_en, wait_drops_rst));
    end

    misses = 0;
    reached_two("main",        check.conversions,             misses);
    reached_two("main, B",     check.dual_conversions,        misses);
    reached_two("en_first",    en_first.check.conversions,    misses);
    reached_two("rst_n_first", rst_n_first.check.conversions, misses);
    reached_two("clock_first", clock_first.check.conversions, misses);
    reached_two("together",    together.check.conversions,    misses);
    reached_two("clock_last",  clock_last.check.conversions,  misses);
    reached_two("en_first, B", en_first.check.dual_conversions, misses);

    check.report();
    reads.report();
    reads_b.report();
    unknown.report();
    en_first.check.report();
    en_first.unknown.report();
    rst_n_first.check.report();
    rst_n_first.unknown.report();
    clock_first.check.report();
    clock_first.unknown.report();
    together.check.report();
    together.unknown.report();
    clock_last.check.report();
    clock_last.unknown.report();
    $display("count bench: en cases by order %0d %0d %0d %0d, rst_n cases by order %0d %0d %0d",
             en_cases[0], en_cases[1], en_cases[2], en_cases[3], rst_cases[0], rst_cases[1], rst_cases[2]);
    $display("count bench: csel changes %0d with en high, %0d with en low; %0d tint changes; %0d dual changes, %0d conversions' modes and lengths checked; dual swept over %0d single and %0d dual clocks; %0d en and %0d rst_n drops in a wait; %0d source edges",
             csel_high, csel_low, tint_changes, dual_changes, mode_checks, sweep_tests[0], sweep_tests[1],
             wait_drops_en, wait_drops_rst, source_edges);

    total = failures + check.all_failures() + reads.failures + reads_b.failures
          + en_first.check.all_failures() + rst_n_first.check.all_failures()
          + clock_first.check.all_failures() + together.check.all_failures()
          + clock_last.check.all_failures();
    unknown_bits = misses + unknown.unknown + en_first.unknown.unknown + rst_n_first.unknown.unknown
                 + clock_first.unknown.unknown + together.unknown.unknown + clock_last.unknown.unknown;

    $display("failures = %0d", total);
    $display("x_after_reset = %0d", unknown_bits);
    if (complete) $display("seq_sim finished");
    $finish;
  endtask

endmodule
