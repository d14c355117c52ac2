// ------------------------------------------------------------
// dhow_seq_check.sv : checkers of the dhow_seq testbench
// ------------------------------------------------------------
`timescale 1ns/1ps

// ------------------------------------------------------------
// Output bits, in the order of dhow_seq_cosim
// ------------------------------------------------------------
package dhow_seq_bits;

  localparam int WIDTH   = 20;
  localparam int PD      = 19;
  localparam int RST     = 18;
  localparam int DRST    = 17;
  localparam int TOP_R   = 16;
  localparam int IN_R    = 15;
  localparam int OUT_R   = 14;
  localparam int TOP_E   = 13;
  localparam int IN_E    = 12;
  localparam int OUT_E   = 11;
  localparam int AZ      = 10;
  localparam int HELD2   = 9;
  localparam int HELD1   = 8;
  localparam int HELD0   = 7;
  localparam int PD_B    = 6;
  localparam int TOP_R_B = 5;
  localparam int IN_R_B  = 4;
  localparam int OUT_R_B = 3;
  localparam int TOP_E_B = 2;
  localparam int IN_E_B  = 1;
  localparam int OUT_E_B = 0;

  typedef logic [WIDTH-1:0] outs_t;

  // en or rst_n low: pd pd_b rst drst az on, every other output off
  localparam outs_t SAFE = (20'b1 << PD) | (20'b1 << RST) | (20'b1 << DRST) | (20'b1 << AZ) | (20'b1 << PD_B);

  // Channel B's six S/H controls
  localparam outs_t B_SWITCHES = (20'b1 << TOP_R_B) | (20'b1 << IN_R_B) | (20'b1 << OUT_R_B)
                               | (20'b1 << TOP_E_B) | (20'b1 << IN_E_B) | (20'b1 << OUT_E_B);

  // The four reads: A reset, A end, B reset, B end
  localparam int READS = 4;

  function automatic int read_out(input int k);
    case (k)
      0:       return OUT_R;
      1:       return OUT_E;
      2:       return OUT_R_B;
      default: return OUT_E_B;
    endcase
  endfunction

  function automatic int read_top(input int k);
    case (k)
      0:       return TOP_R;
      1:       return TOP_E;
      2:       return TOP_R_B;
      default: return TOP_E_B;
    endcase
  endfunction

  // held = {channel B, end read, reset read}
  function automatic logic [2:0] read_code(input int k);
    case (k)
      0:       return 3'b001;
      1:       return 3'b010;
      2:       return 3'b101;
      default: return 3'b110;
    endcase
  endfunction

  function automatic string read_name(input int k);
    case (k)
      0:       return "A reset";
      1:       return "A end";
      2:       return "B reset";
      default: return "B end";
    endcase
  endfunction

  // Printed messages per checker, then only counted
  localparam int PRINT_LIMIT = 200;

  function automatic string bit_name(input int b);
    case (b)
      PD:      return "pd";
      RST:     return "rst";
      DRST:    return "drst";
      TOP_R:   return "top_r";
      IN_R:    return "in_r";
      OUT_R:   return "out_r";
      TOP_E:   return "top_e";
      IN_E:    return "in_e";
      OUT_E:   return "out_e";
      AZ:      return "az";
      HELD2:   return "held[2]";
      HELD1:   return "held[1]";
      HELD0:   return "held[0]";
      PD_B:    return "pd_b";
      TOP_R_B: return "top_r_b";
      IN_R_B:  return "in_r_b";
      OUT_R_B: return "out_r_b";
      TOP_E_B: return "top_e_b";
      IN_E_B:  return "in_e_b";
      default: return "out_e_b";
    endcase
  endfunction

endpackage

// ------------------------------------------------------------
// Switch overlap and one S/H change per edge
// ------------------------------------------------------------
module dhow_seq_switch_check #(
  parameter NAME = "seq"
) (
  input logic        clk,
  input logic        armed,
  input logic        normal,
  input logic [19:0] outs
);
  import dhow_seq_bits::*;

  localparam int PAIRS = 26;
  localparam int SH    = 9;

  int failures         = 0;
  int overlap_failures = 0;
  int step_failures    = 0;
  int overlap_evals    = 0;
  int step_checks      = 0;
  int first [PAIRS];
  int second[PAIRS];
  int sh_bit[SH];

  task automatic pair(inout int p, input int a, input int b);
    first[p]  = a;
    second[p] = b;
    p++;
  endtask

  // Pairs sharing inn, vout or a plate, across both channels' pairs
  initial begin
    int p;
    p = 0;

    // az with every output switch
    for (int k = 0; k < READS; k++) pair(p, AZ, read_out(k));

    // output switches with each other
    for (int j = 0; j < READS; j++)
      for (int k = j + 1; k < READS; k++) pair(p, read_out(j), read_out(k));

    // a capacitor's input and output switches
    pair(p, IN_R,   OUT_R);
    pair(p, IN_E,   OUT_E);
    pair(p, IN_R_B, OUT_R_B);
    pair(p, IN_E_B, OUT_E_B);

    // a capacitor read while another's top plate is on inn
    for (int j = 0; j < READS; j++)
      for (int k = 0; k < READS; k++)
        if (j != k) pair(p, read_out(j), read_top(k));

    if (p != PAIRS) $fatal(1, "%s: %0d switch pairs listed, %0d expected", NAME, p, PAIRS);
    sh_bit = '{AZ, TOP_R, TOP_E, OUT_R, OUT_E, TOP_R_B, TOP_E_B, OUT_R_B, OUT_E_B};
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f us %s: %s", $realtime / 1000.0, NAME, what);
  endtask

  // Continuous, at every output change
  always @(outs) if (armed)
    for (int p = 0; p < PAIRS; p++) begin
      overlap_evals++;
      if (outs[first[p]] === 1'b1 && outs[second[p]] === 1'b1) begin
        overlap_failures++;
        fail($sformatf("%s and %s on together", bit_name(first[p]), bit_name(second[p])));
      end
    end

  // S/H switches on inn and vout from one clock edge to the next. B's top switch moving with
  // A's on the same edge and the same way counts as one change (both pairs track together), and
  // B's switches opening where pd_b rises are not counted (B powered down, its charge unused).
  outs_t last_edge, now;
  logic  clean = 1'b0;
  int    changed;

  always @(negedge normal) clean = 1'b0;

  always @(posedge clk) begin
    #1;
    now = outs;
    if (armed && clean && normal) begin
      step_checks++;
      changed = 0;
      for (int k = 0; k < SH; k++)
        if (now[sh_bit[k]] !== last_edge[sh_bit[k]]) begin
          if ((sh_bit[k] == TOP_R_B && now[TOP_R] !== last_edge[TOP_R] && now[TOP_R] === now[TOP_R_B])
              || (sh_bit[k] == TOP_E_B && now[TOP_E] !== last_edge[TOP_E] && now[TOP_E] === now[TOP_E_B]))
            continue;
          if (B_SWITCHES[sh_bit[k]] && now[sh_bit[k]] === 1'b0 && last_edge[PD_B] === 1'b0 && now[PD_B] === 1'b1)
            continue;
          changed++;
        end
      if (changed > 1) begin
        step_failures++;
        fail($sformatf("%0d S/H switches changed on one clock edge (az top_r top_e out_r out_e top_r_b top_e_b out_r_b out_e_b %b%b%b%b%b%b%b%b%b -> %b%b%b%b%b%b%b%b%b)",
                       changed, last_edge[AZ], last_edge[TOP_R], last_edge[TOP_E], last_edge[OUT_R], last_edge[OUT_E],
                       last_edge[TOP_R_B], last_edge[TOP_E_B], last_edge[OUT_R_B], last_edge[OUT_E_B],
                       now[AZ], now[TOP_R], now[TOP_E], now[OUT_R], now[OUT_E],
                       now[TOP_R_B], now[TOP_E_B], now[OUT_R_B], now[OUT_E_B]));
      end
    end
    last_edge = now;
    clean     = armed && normal;
  end

  task report;
    $display("count %s switches: %0d overlap evaluations, %0d edge-to-edge S/H checks, %0d failures",
             NAME, overlap_evals, step_checks, failures);
  endtask

endmodule

// ------------------------------------------------------------
// Unknown output bits from the first reset on
// ------------------------------------------------------------
module dhow_seq_x_count #(
  parameter NAME = "seq"
) (
  input logic        clk,
  input logic        rst_n,
  input logic        en,
  input logic [19:0] outs
);
  import dhow_seq_bits::*;

  logic armed   = 1'b0;
  int   unknown = 0;
  int   samples = 0;

  task automatic sample(input string at);
    samples++;
    for (int b = 0; b < WIDTH; b++)
      if (outs[b] !== 1'b0 && outs[b] !== 1'b1) begin
        unknown++;
        if (unknown <= PRINT_LIMIT)
          $display("FAIL %0.4f us %s: %s is %b after reset (%s)", $realtime / 1000.0, NAME, bit_name(b), outs[b], at);
      end
  endtask

  // Sampled 1 ps after the event, once zero-delay updates have settled
  initial begin
    wait (en === 1'b0 || rst_n === 1'b0);
    #0.001;
    armed = 1'b1;
    sample("reset applied");
  end

  always @(clk) if (armed) begin
    #0.001;
    sample("clock edge");
  end

  always @(outs) if (armed) sample("output change");

  task report;
    $display("count %s unknown: %0d samples, %0d unknown bits", NAME, samples, unknown);
  endtask

endmodule

// ------------------------------------------------------------
// Sequence against the timing table
// ------------------------------------------------------------
module dhow_seq_check #(
  parameter NAME = "seq"
) (
  input logic        clk,
  input logic        rst_n,
  input logic        en,
  input logic [1:0]  tint,
  input logic        dual,
  input logic [19:0] outs
);
  import dhow_seq_bits::*;

  // Clock counts, from the timing table
  localparam int SYNC_EDGES = 2;                 // two-flop synchroniser
  localparam int WAKE       = 80;                // pd release to reset release
  localparam int SAMPLE_GAP = 97;                // reset sample to end sample at tint 0
  localparam int TAIL       = 66;                // end sample to the next release, single mode
  localparam int B_READS    = 68;                // channel B's two reads, dual mode
  localparam int DECIDE     = 61;                // end sample to the next mode's decision (+ B_READS in dual)
  localparam int READ       = 20;                // capacitor flipped onto vout
  localparam int HELD       = 10;                // held, last clocks of a read
  localparam int PD_EDGE    = SYNC_EDGES + 1;    // pd release, edges after en and rst_n rise
  localparam int T0_EDGE    = PD_EDGE + WAKE;    // first reset release
  localparam int MAX_PERIOD = 3 + 8 * SAMPLE_GAP + TAIL + B_READS;   // without a mode change's wait

  // Reset sample to end sample, end sample and period, by tint and mode
  function automatic int window(input int t);
    return SAMPLE_GAP * (2 ** t);
  endfunction

  function automatic int end_edge(input int t);
    return 3 + window(t);
  endfunction

  function automatic int period(input int t, input int d = 0, input int change = 0);
    return end_edge(t) + TAIL + (d != 0 ? B_READS : 0) + (change != 0 ? WAKE : 0);
  endfunction

  // The edge where az turns on after the last read: the next conversion's mode is decided
  function automatic int decide_edge(input int t, input int d);
    return end_edge(t) + DECIDE + (d != 0 ? B_READS : 0);
  endfunction

  localparam int WAKE_PHASE = 8;                 // phases 0 to 7: a conversion at tint (phase % 4),
  localparam int PHASES     = 9;                 // dual from 4 on
  localparam int MAX_EVENTS = 100;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f us %s: %s", $realtime / 1000.0, NAME, what);
  endtask

  // ------------------------------------------------------------
  // Timing table
  // ------------------------------------------------------------
  // The table holds B's controls as a B awake since before the last re-track has them. B
  // asleep, or woken since, is taken from the table's changes as they come (see below).
  int    events[PHASES];
  int    event_count[PHASES][MAX_EVENTS];
  int    event_bit  [PHASES][MAX_EVENTS];
  logic  event_value[PHASES][MAX_EVENTS];
  outs_t wake_level [WAKE];
  outs_t conv_level [2][4][MAX_PERIOD];

  task automatic at(input int phase, input int count, input int b, input logic value);
    event_count[phase][events[phase]] = count;
    event_bit  [phase][events[phase]] = b;
    event_value[phase][events[phase]] = value;
    events[phase]++;
  endtask

  // A's track switch and B's, on one edge
  task automatic both(input int phase, input int count, input int b_a, input int b_b, input logic value);
    at(phase, count, b_a, value);
    at(phase, count, b_b, value);
  endtask

  task automatic apply(input int phase, input int count, inout outs_t level);
    for (int k = 0; k < events[phase]; k++)
      if (event_count[phase][k] == count) level[event_bit[phase][k]] = event_value[phase][k];
  endtask

  initial begin
    outs_t level;

    // wake, counts from pd release W
    at(WAKE_PHASE,   0, PD,    1'b0);
    both(WAKE_PHASE, 1, TOP_E, TOP_E_B, 1'b1);
    both(WAKE_PHASE, 2, IN_E,  IN_E_B,  1'b1);
    both(WAKE_PHASE, 3, TOP_R, TOP_R_B, 1'b1);
    both(WAKE_PHASE, 4, IN_R,  IN_R_B,  1'b1);

    // conversion at each tint and mode, counts from reset release t0, E the end sample
    for (int d = 0; d < 2; d++)
      for (int t = 0; t < 4; t++) begin
        int e, p, s;
        e = end_edge(t);
        p = 4 * d + t;
        s = d != 0 ? B_READS : 0;
        at(p,        0, RST,   1'b0);
        at(p,        0, DRST,  1'b0);
        both(p,      3, TOP_R, TOP_R_B, 1'b0);
        both(p,      4, IN_R,  IN_R_B,  1'b0);
        both(p, e +  0, TOP_E, TOP_E_B, 1'b0);
        both(p, e +  1, IN_E,  IN_E_B,  1'b0);
        at(p, e +  2, RST,   1'b1);
        at(p, e +  2, DRST,  1'b1);
        at(p, e +  3, AZ,    1'b0);
        at(p, e +  4, OUT_R, 1'b1);
        at(p, e +  5, TOP_R, 1'b1);
        at(p, e + 15, HELD0, 1'b1);
        at(p, e + 25, TOP_R, 1'b0);
        at(p, e + 25, HELD0, 1'b0);
        at(p, e + 26, OUT_R, 1'b0);
        at(p, e + 27, AZ,    1'b1);
        at(p, e + 37, AZ,    1'b0);
        at(p, e + 38, OUT_E, 1'b1);
        at(p, e + 39, TOP_E, 1'b1);
        at(p, e + 49, HELD1, 1'b1);
        at(p, e + 59, TOP_E, 1'b0);
        at(p, e + 59, HELD1, 1'b0);
        at(p, e + 60, OUT_E, 1'b0);
        at(p, e + 61, AZ,    1'b1);
        if (d != 0) begin
          at(p, e +  71, AZ,      1'b0);
          at(p, e +  72, OUT_R_B, 1'b1);
          at(p, e +  73, TOP_R_B, 1'b1);
          at(p, e +  83, HELD2,   1'b1);
          at(p, e +  83, HELD0,   1'b1);
          at(p, e +  93, TOP_R_B, 1'b0);
          at(p, e +  93, HELD2,   1'b0);
          at(p, e +  93, HELD0,   1'b0);
          at(p, e +  94, OUT_R_B, 1'b0);
          at(p, e +  95, AZ,      1'b1);
          at(p, e + 105, AZ,      1'b0);
          at(p, e + 106, OUT_E_B, 1'b1);
          at(p, e + 107, TOP_E_B, 1'b1);
          at(p, e + 117, HELD2,   1'b1);
          at(p, e + 117, HELD1,   1'b1);
          at(p, e + 127, TOP_E_B, 1'b0);
          at(p, e + 127, HELD2,   1'b0);
          at(p, e + 127, HELD1,   1'b0);
          at(p, e + 128, OUT_E_B, 1'b0);
          at(p, e + 129, AZ,      1'b1);
        end
        both(p, e + s + 62, TOP_E, TOP_E_B, 1'b1);
        both(p, e + s + 63, IN_E,  IN_E_B,  1'b1);
        both(p, e + s + 64, TOP_R, TOP_R_B, 1'b1);
        both(p, e + s + 65, IN_R,  IN_R_B,  1'b1);
      end

    // Levels after each edge
    level = SAFE;
    for (int n = 0; n < WAKE; n++) begin
      apply(WAKE_PHASE, n, level);
      wake_level[n] = level;
    end
    for (int d = 0; d < 2; d++)
      for (int t = 0; t < 4; t++) begin
        level = wake_level[WAKE - 1];
        for (int n = 0; n < period(t, d); n++) begin
          apply(4 * d + t, n, level);
          conv_level[d][t][n] = level;
        end

        // A period must end where the wake ended
        if (conv_level[d][t][period(t, d) - 1] !== wake_level[WAKE - 1])
          fail($sformatf("timing table does not close at tint %0d, dual %0d: %b after a period, %b after the wake",
                         t, d, conv_level[d][t][period(t, d) - 1], wake_level[WAKE - 1]));
      end
  end

  // ------------------------------------------------------------
  // Position in the sequence
  // ------------------------------------------------------------
  // tint and the mode are taken at each reset release edge and hold for that conversion. The
  // mode is the one decided by dual as seen at the edge before pd release, or before the edge
  // where az turns on after the last read of the conversion before. A conversion whose next
  // mode differs from its own is WAKE clocks longer.
  wire  arst_n = en & rst_n;
  logic armed  = 1'b0;
  int   release_edges = 0;         // clock edges since en and rst_n both went high
  int   edge_index    = 0;
  real  t_edge        = -1.0;
  int   conv_base     = -1;        // release edge of the conversion under way
  int   conv_index    = -1;        // its number since en and rst_n went high
  int   conv_tint     = 0;         // the tint taken at its release
  int   conv_dual     = 0;         // the mode taken at its release
  int   conv_change   = 0;         // its next mode differs from its own: the wait follows

  // Channel B as the table and pd_b's rule give it
  logic  dual_seen   = 1'b0;       // dual at the last edge
  logic  mode_next   = 1'b0;       // the mode decided for the next release
  logic  pd_b_want   = 1'b1;
  int    decisions   = 0;          // next modes decided after the last read
  int    mode_changes_due[2][4];   // mode changes decided, by the next mode and tint
  outs_t table_last  = SAFE;       // the table's levels after the last edge
  outs_t b_follow    = '0;         // B's controls

  // The levels after a period's last edge hold through a mode change's wait
  function automatic outs_t table_now();
    int n;
    if (arst_n !== 1'b1 || release_edges < PD_EDGE) return SAFE;
    if (release_edges < T0_EDGE) return wake_level[release_edges - PD_EDGE];
    n = release_edges - conv_base;
    if (n >= period(conv_tint, conv_dual)) n = period(conv_tint, conv_dual) - 1;
    return conv_level[conv_dual][conv_tint][n];
  endfunction

  function automatic outs_t expected();
    outs_t level;
    level = table_now();
    if (arst_n !== 1'b1) return SAFE;
    level       = (level & ~B_SWITCHES) | b_follow;
    level[PD_B] = pd_b_want;
    return level;
  endfunction

  // After an edge: the next mode at pd release and at the decision, pd_b from it, then B's
  // controls move only where the table's move
  task automatic step_b(input logic dual_now);
    outs_t level;
    level = table_now();
    if (release_edges == PD_EDGE) mode_next = dual_seen;
    if (conv_base >= 0 && release_edges - conv_base == decide_edge(conv_tint, conv_dual)) begin
      mode_next   = dual_seen;
      conv_change = mode_next != (conv_dual != 0);
      decisions++;
      if (conv_change != 0) mode_changes_due[mode_next][conv_tint]++;
    end
    dual_seen = dual_now === 1'b1;
    pd_b_want = level[PD] || !mode_next;
    if (pd_b_want) b_follow = '0;
    else
      for (int b = 0; b < WIDTH; b++)
        if (B_SWITCHES[b] && level[b] !== table_last[b]) b_follow[b] = level[b];
    table_last = level;
  endtask

  function automatic string frame();
    string mode;
    if (release_edges < PD_EDGE) return $sformatf("release edge %0d", release_edges);
    if (release_edges < T0_EDGE) return $sformatf("wake W+%0d", release_edges - PD_EDGE);
    mode = "single";
    if (conv_dual != 0) mode = "dual";
    if (conv_change != 0) mode = {mode, " changing"};
    return $sformatf("conversion %0d at tint %0d %s t0+%0d", conv_index, conv_tint, mode, release_edges - conv_base);
  endfunction

  function automatic string position();
    if (arst_n === 1'b1) return frame();
    return "en or rst_n low";
  endfunction

  // Counts of what was exercised
  int level_checks   = 0;
  int changes_seen   = 0;
  int pd_checks      = 0;
  int wake_checks    = 0;
  int period_checks [2];           // by mode
  int read_checks [READS];
  int held_checks [READS];
  int held_evals     = 0;
  int safe_samples   = 0;
  int entries_en [4];              // power-down, wake, conversion, a mode change's wait
  int entries_rst[4];
  int dual_entries   = 0;          // en drops in a dual conversion
  int releases       = 0;
  int conversions    = 0;          // A's end reads reached (held 010 edge)
  int dual_conversions = 0;        // B's end reads reached (held 110 edge)
  int reads_due      = 0;
  int reads_due_b    = 0;
  int window_checks [4];           // reset-to-end windows measured, by tint
  int window_failures = 0;
  int started_by_tint[4];          // conversions begun, by tint
  int started_by_mode[2];          // conversions begun, by mode
  int mode_changes_seen[2][4];     // pd_b moves at a decision edge, by the next mode and tint
  int pd_b_with_pd   = 0;          // pd_b falls with pd
  int pd_b_failures  = 0;          // pd_b moves away from pd release and from a decision edge
  int wait_failures  = 0;          // releases less than WAKE clocks after pd_b moved
  int period_failures = 0;         // releases off the period, a mode change's wait counted
  int dual_awake_min = -1;         // least clocks B was awake at a dual release

  // ------------------------------------------------------------
  // Asynchronous entry and release
  // ------------------------------------------------------------
  initial begin
    wait (arst_n === 1'b0);
    armed = 1'b1;
  end

  string where, source;
  int    phase_of_entry;
  logic  high = 1'b0;

  always @(arst_n) begin
    if (arst_n === 1'b0) begin
      where          = "power-down";
      source         = "rst_n";
      if (high)          where  = frame();
      if (en === 1'b0)   source = "en";
      phase_of_entry = release_edges < PD_EDGE ? 0 : release_edges < T0_EDGE ? 1 : 2;
      if (phase_of_entry == 2 && release_edges - conv_base >= period(conv_tint, conv_dual)) phase_of_entry = 3;
      if (armed && high) begin
        if (en === 1'b0) entries_en[phase_of_entry]++;
        else             entries_rst[phase_of_entry]++;
        if (en === 1'b0 && phase_of_entry >= 2 && conv_dual != 0) dual_entries++;
      end
      high          = 1'b0;
      release_edges = 0;
      conv_base     = -1;
      conv_index    = -1;
      conv_dual     = 0;
      conv_change   = 0;
      dual_seen     = 1'b0;
      mode_next     = 1'b0;
      pd_b_want     = 1'b1;
      b_follow      = '0;
      table_last    = SAFE;
      armed         = 1'b1;
      #0.001;
      if (outs !== SAFE)
        fail($sformatf("%s low at %s: outputs %b, not the safe levels %b at once",
                       source, where, outs, SAFE));
      safe_samples++;
    end else begin
      high = arst_n === 1'b1;
      if (high && armed) begin
        releases++;
        #0.001;
        if (outs !== SAFE) fail($sformatf("outputs %b at release, not the safe levels", outs));
        safe_samples++;
      end
    end
  end

  // ------------------------------------------------------------
  // Levels at every clock edge
  // ------------------------------------------------------------
  outs_t want;
  outs_t last = 'x;               // outputs at the last change or edge
  logic [1:0] edge_tint;

  always @(posedge clk) begin
    edge_index++;
    t_edge    = $realtime;
    edge_tint = tint;
    if (arst_n === 1'b1) begin
      release_edges++;
      if (release_edges == T0_EDGE
          || (conv_base >= 0 && release_edges == conv_base + period(conv_tint, conv_dual, conv_change))) begin
        if ($isunknown(tint)) begin
          fail($sformatf("tint is %b at a reset release", tint));
          conv_tint = 0;
        end else
          conv_tint = int'(tint);
        conv_dual   = mode_next;
        conv_change = 0;
        conv_base = release_edges;
        conv_index++;
        started_by_tint[conv_tint]++;
        started_by_mode[conv_dual]++;
      end
      if (conv_base >= 0 && release_edges - conv_base == end_edge(conv_tint) + 49) reads_due++;
      if (conv_base >= 0 && conv_dual != 0 && release_edges - conv_base == end_edge(conv_tint) + 117) reads_due_b++;
      if ($isunknown(dual) && release_edges >= PD_EDGE) fail($sformatf("dual is %b at a clock edge", dual));
      step_b(dual);
    end
    #1;
    if (armed) begin
      level_checks++;
      if (arst_n !== 1'b1) safe_samples++;
      want = expected();
      if (outs !== want)
        for (int b = WIDTH - 1; b >= 0; b--)
          if (outs[b] !== want[b])
            fail($sformatf("%s: %s is %b, the table has %b", position(), bit_name(b), outs[b], want[b]));
    end
    last = outs;
  end

  // ------------------------------------------------------------
  // Every output change
  // ------------------------------------------------------------
  logic [READS-1:0] read_now, read_was;
  int          pd_edge = -1, t0_edge = -1, t0_tint = 0, reset_sample_edge = -1;
  int          pd_b_edge = -1, t0_awake = -1;
  logic        b_read_seen = 1'b0, change_seen = 1'b0;
  int          read_start[READS];
  int          out_off   [READS];   // edge where each read's output switch last opened
  int          held_rise [READS];
  logic [2:0]  held_now, held_was;
  int          owner;

  always @(outs) begin
    if (armed) begin
      held_evals++;
      held_now = outs[HELD2:HELD0];

      // held names exactly one read, while only that capacitor is flipped onto vout
      owner = -1;
      for (int k = 0; k < READS; k++) if (held_now === read_code(k)) owner = k;
      if (held_now !== 3'b000 && owner < 0)
        fail($sformatf("held is %b, which names no read (%s)", held_now, position()));
      if (owner >= 0) begin
        logic alone;
        alone = outs[read_out(owner)] === 1'b1 && outs[read_top(owner)] === 1'b1 && outs[AZ] === 1'b0;
        for (int k = 0; k < READS; k++)
          if (k != owner && outs[read_out(k)] !== 1'b0) alone = 1'b0;
        if (!alone) fail($sformatf("held %b outside the %s read (%s)", held_now, read_name(owner), position()));
      end

      if (arst_n !== 1'b1) begin
        safe_samples++;
        if (outs !== SAFE)
          fail($sformatf("outputs %b while en or rst_n is low, not the safe levels", outs));
        pd_edge = -1;
        t0_edge = -1;
        pd_b_edge = -1;
        t0_awake = -1;
        b_read_seen = 1'b0;
        change_seen = 1'b0;
        reset_sample_edge = -1;
        for (int k = 0; k < READS; k++) begin
          read_start[k] = -1;
          held_rise[k]  = -1;
          out_off[k]    = -1;
        end
      end else if ($realtime != t_edge) begin
        fail($sformatf("outputs changed between clock edges (%b -> %b, %s)", last, outs, position()));
      end else begin
        for (int b = 0; b < WIDTH; b++) changes_seen += (outs[b] !== last[b]);
        measure();
      end
    end
    last = outs;
  end

  // Intervals between observed changes, in clock edges
  task automatic measure();
    logic released;
    released = last[RST] === 1'b1 && outs[RST] === 1'b0;

    if (last[PD] === 1'b1 && outs[PD] === 1'b0) begin
      pd_checks++;
      if (release_edges != PD_EDGE)
        fail($sformatf("pd released %0d clock edges after en and rst_n, the synchroniser gives %0d",
                       release_edges, PD_EDGE));
      pd_edge = edge_index;
      t0_edge = -1;
    end

    // pd_b: falls with pd; else moves only where az turns on one edge after the last read's
    // output switch opened (A's end read while B is down, B's end read while it is up)
    if (last[PD_B] !== outs[PD_B] && !$isunknown({last[PD_B], outs[PD_B]})) begin
      logic  with_pd, at_decision;
      string way;
      way = "fell";
      if (outs[PD_B] === 1'b1) way = "rose";
      with_pd     = outs[PD_B] === 1'b0 && last[PD] === 1'b1 && outs[PD] === 1'b0;
      at_decision = t0_edge >= 0 && last[AZ] === 1'b0 && outs[AZ] === 1'b1
                    && (outs[PD_B] === 1'b0 ? out_off[1] == edge_index - 1 && !b_read_seen
                                            : out_off[3] == edge_index - 1 && b_read_seen);
      if (with_pd)
        pd_b_with_pd++;
      else if (at_decision) begin
        change_seen = 1'b1;
        mode_changes_seen[outs[PD_B] === 1'b0][t0_tint]++;
      end else begin
        pd_b_failures++;
        fail($sformatf("pd_b %s away from pd release and from the edge after the last read (%s)", way, position()));
      end
      pd_b_edge = edge_index;
    end

    if (released) begin
      if (t0_edge < 0) begin
        wake_checks++;
        if (pd_edge < 0)
          fail("reset released before pd");
        else if (edge_index - pd_edge != WAKE)
          fail($sformatf("reset released %0d clocks after pd, the wake is %0d", edge_index - pd_edge, WAKE));
      end else begin
        period_checks[b_read_seen]++;
        if (edge_index - t0_edge != period(t0_tint, b_read_seen, change_seen)) begin
          period_failures++;
          fail($sformatf("reset released %0d clocks after the previous release, the period at tint %0d, dual %0d, mode change %0d is %0d",
                         edge_index - t0_edge, t0_tint, b_read_seen, change_seen,
                         period(t0_tint, b_read_seen, change_seen)));
        end
      end

      // A whole wake after every move of pd_b
      if (pd_b_edge >= 0 && edge_index - pd_b_edge < WAKE) begin
        wait_failures++;
        fail($sformatf("reset released %0d clocks after pd_b moved, the wake is %0d", edge_index - pd_b_edge, WAKE));
      end
      t0_edge           = edge_index;
      t0_tint           = $isunknown(edge_tint) ? 0 : int'(edge_tint);
      t0_awake          = pd_b_edge >= 0 && last[PD_B] === 1'b0 ? edge_index - pd_b_edge : -1;
      b_read_seen       = 1'b0;
      change_seen       = 1'b0;
      reset_sample_edge = -1;
    end

    // Reset sample to end sample, at the tint taken at the release
    if (last[TOP_R] === 1'b1 && outs[TOP_R] === 1'b0 && last[IN_R] === 1'b1 && t0_edge >= 0)
      reset_sample_edge = edge_index;
    if (last[TOP_E] === 1'b1 && outs[TOP_E] === 1'b0 && last[IN_E] === 1'b1 && t0_edge >= 0) begin
      if (reset_sample_edge < 0)
        fail("end sample without a reset sample after the release");
      else begin
        window_checks[t0_tint]++;
        if (edge_index - reset_sample_edge != window(t0_tint)) begin
          window_failures++;
          fail($sformatf("end sample %0d clocks after the reset sample, the window at tint %0d is %0d",
                         edge_index - reset_sample_edge, t0_tint, window(t0_tint)));
        end
      end
      reset_sample_edge = -1;
    end

    // Reads: length, and held in the last HELD clocks of each
    held_was = last[HELD2:HELD0];
    for (int k = 0; k < READS; k++) begin
      read_now[k] = outs[read_out(k)] === 1'b1 && outs[read_top(k)] === 1'b1;
      read_was[k] = last[read_out(k)] === 1'b1 && last[read_top(k)] === 1'b1;
    end
    for (int k = 0; k < READS; k++) begin
      if (last[read_out(k)] === 1'b1 && outs[read_out(k)] === 1'b0) out_off[k] = edge_index;
      if (read_now[k] && !read_was[k]) read_start[k] = edge_index;
      if (!read_now[k] && read_was[k]) begin
        read_checks[k]++;
        if (read_start[k] >= 0 && edge_index - read_start[k] != READ)
          fail($sformatf("%s read lasted %0d clocks, not %0d", read_name(k), edge_index - read_start[k], READ));
      end
      if (held_now === read_code(k) && held_was !== read_code(k)) begin
        held_rise[k] = edge_index;
        if (read_start[k] < 0 || !read_now[k])
          fail($sformatf("held %b rose outside the %s read", read_code(k), read_name(k)));
        else if (edge_index - read_start[k] != READ - HELD)
          fail($sformatf("held %b rose %0d clocks into the %s read, not %0d", read_code(k),
                         edge_index - read_start[k], read_name(k), READ - HELD));
        if (k == 1) conversions++;
        if (k == 3) dual_conversions++;

        // B read only in a conversion begun with B awake for a whole wake
        if (k >= 2 && !b_read_seen) begin
          if (t0_awake < WAKE)
            fail($sformatf("B read in a conversion begun %0d clocks after pd_b fell, the wake is %0d",
                           t0_awake, WAKE));
          if (dual_awake_min < 0 || t0_awake < dual_awake_min) dual_awake_min = t0_awake;
        end
        if (k >= 2) b_read_seen = 1'b1;
      end
      if (held_now !== read_code(k) && held_was === read_code(k)) begin
        held_checks[k]++;
        if (held_rise[k] >= 0 && edge_index - held_rise[k] != HELD)
          fail($sformatf("held %b high %0d clocks, not %0d", read_code(k), edge_index - held_rise[k], HELD));
        if (read_now[k])
          fail($sformatf("held %b fell before the %s read ended", read_code(k), read_name(k)));
      end
    end
  endtask

  // ------------------------------------------------------------
  // Switches
  // ------------------------------------------------------------
  dhow_seq_switch_check #(.NAME(NAME)) switches (
    .clk, .armed, .normal(arst_n === 1'b1), .outs
  );

  function automatic int all_failures();
    return failures + switches.failures;
  endfunction

  task report;
    $display("count %s table: %0d edge level checks, %0d output changes at edges, %0d releases",
             NAME, level_checks, changes_seen, releases);
    $display("count %s intervals: %0d pd releases, %0d wakes, %0d single and %0d dual periods", NAME, pd_checks,
             wake_checks, period_checks[0], period_checks[1]);
    $display("count %s tint: conversions begun at tint 0 1 2 3: %0d %0d %0d %0d, windows measured %0d %0d %0d %0d",
             NAME, started_by_tint[0], started_by_tint[1], started_by_tint[2], started_by_tint[3],
             window_checks[0], window_checks[1], window_checks[2], window_checks[3]);
    $display("count %s mode: %0d single and %0d dual conversions begun; pd_b fell %0d times with pd; %0d next modes decided; least wake of B at a dual release %0d clocks",
             NAME, started_by_mode[0], started_by_mode[1], pd_b_with_pd, decisions, dual_awake_min);
    $display("count %s mode changes at tint 0 1 2 3: to dual decided %0d %0d %0d %0d, seen %0d %0d %0d %0d; to single decided %0d %0d %0d %0d, seen %0d %0d %0d %0d",
             NAME, mode_changes_due[1][0], mode_changes_due[1][1], mode_changes_due[1][2], mode_changes_due[1][3],
             mode_changes_seen[1][0], mode_changes_seen[1][1], mode_changes_seen[1][2], mode_changes_seen[1][3],
             mode_changes_due[0][0], mode_changes_due[0][1], mode_changes_due[0][2], mode_changes_due[0][3],
             mode_changes_seen[0][0], mode_changes_seen[0][1], mode_changes_seen[0][2], mode_changes_seen[0][3]);
    $display("count %s reads: %0d A reset, %0d A end, %0d B reset, %0d B end reads; held pulses %0d %0d %0d %0d; %0d held evaluations",
             NAME, read_checks[0], read_checks[1], read_checks[2], read_checks[3],
             held_checks[0], held_checks[1], held_checks[2], held_checks[3], held_evals);
    $display("count %s safe: %0d en drops (power-down %0d, wake %0d, conversion %0d, mode change wait %0d, dual %0d), %0d rst_n drops (power-down %0d, wake %0d, conversion %0d, mode change wait %0d), %0d safe samples",
             NAME, entries_en[0] + entries_en[1] + entries_en[2] + entries_en[3], entries_en[0], entries_en[1],
             entries_en[2], entries_en[3], dual_entries,
             entries_rst[0] + entries_rst[1] + entries_rst[2] + entries_rst[3], entries_rst[0], entries_rst[1],
             entries_rst[2], entries_rst[3], safe_samples);
    $display("count %s failures: %0d", NAME, all_failures());
    switches.report();
  endtask

endmodule

// ------------------------------------------------------------
// One channel's reads against the charge between its sampling instants
// ------------------------------------------------------------
module dhow_seq_read_check #(
  parameter NAME = "read",
  parameter int  CHANNEL    = 0,       // 0 for A, 1 for B: held[2] of its reads
  parameter real FULL_SCALE = 1.2,     // V
  parameter real RAMP       = 10e-6,   // s, full-scale ramp at tint 0, release to end sample
  parameter real TOLERANCE  = 1.2e-3   // V, 0.1% of full scale
) (
  input logic       pd,                // the channel's power-down
  input logic       rst,
  input logic       top_r,             // the channel's pair
  input logic       in_r,
  input logic       top_e,
  input logic       in_e,
  input logic       az,
  input logic [2:0] held,
  input logic [1:0] csel,              // the channel's setting
  input logic [1:0] tint,
  input real        i_din,             // A, drawn from the channel's detector input
  input real        leak,              // A, the model's leakage into it, integrated with i_din
  input real        vout,              // V
  input real        cf,                // F, feedback capacitance of the setting
  input real        gain,              // V/V, end read's gain
  input real        offset             // V, reset read's offset less the end read's
);
  // The reads' gain difference times the reset level is left to the tolerance (0.3 mV at
  // csel 0 with the typical corner's model); leakage grows with the window, so it is counted.
  import dhow_seq_bits::*;

  int failures = 0;
  int checked  = 0;
  int by_setting[4];
  int by_tint[4];
  real worst   = 0.0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f us %s: %s", $realtime / 1000.0, NAME, what);
  endtask

  // Charge, exact for a current that steps
  real q = 0.0, i_last = 0.0, t_last = 0.0;

  function automatic real charge();
    return q + i_last * ($realtime - t_last) * 1e-9;
  endfunction

  always @(i_din or leak) begin
    q      = charge();
    t_last = $realtime;
    i_last = i_din + leak;
  end

  // The channel's two reads, by held
  wire reset_read = held === {CHANNEL[0], 2'b01};
  wire end_read   = held === {CHANNEL[0], 2'b10};

  // Samples and reads, each tagged with its conversion
  int   conversion = 0;
  int   reset_tag = -1, end_tag = -1, level_tag = -1;
  real  q_reset, q_end, cf_window, v_reset, fraction;
  logic [1:0] csel_window, tint_window, tint_release;

  // tint as the sequencer takes it, at the release
  always @(negedge rst) if (pd === 1'b0) begin
    conversion++;
    tint_release = tint;
  end

  always @(negedge top_r) if (in_r === 1'b1 && az === 1'b1) begin
    reset_tag   = conversion;
    q_reset     = charge();
    cf_window   = cf;
    csel_window = csel;
    tint_window = tint_release;
    fraction    = $isunknown(tint_window) ? 0.0
                  : i_din * RAMP * (3.0 + 97.0 * 2 ** tint_window) / 100.0 / (FULL_SCALE * cf);
  end

  always @(negedge top_e) if (in_e === 1'b1 && az === 1'b1 && reset_tag == conversion) begin
    end_tag = conversion;
    q_end   = charge();
    if (cf != cf_window || csel !== csel_window) fail("setting changed between the sampling instants");
  end

  always @(posedge reset_read) begin
    level_tag = conversion;
    v_reset   = vout;
  end

  real diff, want, error;

  always @(posedge end_read) begin
    checked++;
    if (reset_tag != conversion || end_tag != conversion || level_tag != conversion)
      fail($sformatf("end read of conversion %0d without both samples and the reset read", conversion));
    else begin
      diff  = v_reset - vout;
      want  = gain * (q_end - q_reset) / cf_window + offset;
      if (!$isunknown(csel_window)) by_setting[csel_window]++;
      if (!$isunknown(tint_window)) by_tint[tint_window]++;
      error = diff > want ? diff - want : want - diff;
      if (error > worst) worst = error;
      $display("read %s conversion %0d csel %0d tint %0d at %0.0f%% of full scale: reset %.6f V, end %.6f V, difference %.6f V, charge over Cf %.6f V",
               NAME, conversion, csel_window, tint_window, 100.0 * fraction, v_reset, vout, diff, want);
      if (error > TOLERANCE)
        fail($sformatf("csel %0d: read difference %.6f V, charge over Cf gives %.6f V", csel_window, diff, want));
    end
  end

  task report;
    $display("count %s: %0d end reads checked (csel 0 %0d, 1 %0d, 2 %0d, 3 %0d; tint 0 %0d, 1 %0d, 2 %0d, 3 %0d), worst error %.3e V, %0d failures",
             NAME, checked, by_setting[0], by_setting[1], by_setting[2], by_setting[3],
             by_tint[0], by_tint[1], by_tint[2], by_tint[3], worst, failures);
  endtask

endmodule
