// ------------------------------------------------------------
// dhow_seq_check.sv : checkers of the dhow_seq testbench
// ------------------------------------------------------------
`timescale 1ns/1ps

// ------------------------------------------------------------
// Output bits, in the order of dhow_seq_cosim
// ------------------------------------------------------------
package dhow_seq_bits;

  localparam int PD    = 11;
  localparam int RST   = 10;
  localparam int DRST  = 9;
  localparam int TOP_R = 8;
  localparam int IN_R  = 7;
  localparam int OUT_R = 6;
  localparam int TOP_E = 5;
  localparam int IN_E  = 4;
  localparam int OUT_E = 3;
  localparam int AZ    = 2;
  localparam int HELD1 = 1;
  localparam int HELD0 = 0;

  // en or rst_n low: pd rst drst az on, every other output off
  localparam logic [11:0] SAFE = (12'b1 << PD) | (12'b1 << RST) | (12'b1 << DRST) | (12'b1 << AZ);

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
      HELD1:   return "held[1]";
      default: return "held[0]";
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
  input logic [11:0] outs
);
  import dhow_seq_bits::*;

  localparam int PAIRS = 7;

  int failures         = 0;
  int overlap_failures = 0;
  int step_failures    = 0;
  int overlap_evals    = 0;
  int step_checks      = 0;
  int first [PAIRS];
  int second[PAIRS];

  // Pairs sharing inn, vout or a plate
  initial begin
    first[0] = AZ;    second[0] = OUT_R;
    first[1] = AZ;    second[1] = OUT_E;
    first[2] = OUT_R; second[2] = OUT_E;
    first[3] = IN_R;  second[3] = OUT_R;
    first[4] = IN_E;  second[4] = OUT_E;
    first[5] = OUT_R; second[5] = TOP_E;
    first[6] = OUT_E; second[6] = TOP_R;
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

  // S/H switches from one clock edge to the next
  logic [4:0] sh_last, sh_now;
  logic       clean = 1'b0;
  int         changed;

  always @(negedge normal) clean = 1'b0;

  always @(posedge clk) begin
    #1;
    sh_now = {outs[AZ], outs[TOP_R], outs[TOP_E], outs[OUT_R], outs[OUT_E]};
    if (armed && clean && normal) begin
      step_checks++;
      changed = 0;
      for (int b = 0; b < 5; b++) changed += (sh_now[b] !== sh_last[b]);
      if (changed > 1) begin
        step_failures++;
        fail($sformatf("%0d S/H switches changed on one clock edge (az top_r top_e out_r out_e %b -> %b)",
                       changed, sh_last, sh_now));
      end
    end
    sh_last = sh_now;
    clean   = armed && normal;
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
  input logic [11:0] outs
);
  import dhow_seq_bits::*;

  logic armed   = 1'b0;
  int   unknown = 0;
  int   samples = 0;

  task automatic sample(input string at);
    samples++;
    for (int b = 0; b < 12; b++)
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
  input logic [11:0] outs
);
  import dhow_seq_bits::*;

  // Clock counts, from the timing table
  localparam int SYNC_EDGES = 2;                 // two-flop synchroniser
  localparam int WAKE       = 80;                // pd release to reset release
  localparam int SAMPLE_GAP = 97;                // reset sample to end sample at tint 0
  localparam int TAIL       = 66;                // end sample to the next release
  localparam int READ       = 20;                // capacitor flipped onto vout
  localparam int HELD       = 10;                // held, last clocks of a read
  localparam int PD_EDGE    = SYNC_EDGES + 1;    // pd release, edges after en and rst_n rise
  localparam int T0_EDGE    = PD_EDGE + WAKE;    // first reset release
  localparam int MAX_PERIOD = 3 + 8 * SAMPLE_GAP + TAIL;

  // Reset sample to end sample, end sample and period, by tint
  function automatic int window(input int t);
    return SAMPLE_GAP * (2 ** t);
  endfunction

  function automatic int end_edge(input int t);
    return 3 + window(t);
  endfunction

  function automatic int period(input int t);
    return end_edge(t) + TAIL;
  endfunction

  localparam int WAKE_PHASE = 4;                 // phases 0 to 3: a conversion at that tint
  localparam int MAX_EVENTS = 160;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.4f us %s: %s", $realtime / 1000.0, NAME, what);
  endtask

  // ------------------------------------------------------------
  // Timing table
  // ------------------------------------------------------------
  int          events = 0;
  int          event_phase[MAX_EVENTS];
  int          event_count[MAX_EVENTS];
  int          event_bit  [MAX_EVENTS];
  logic        event_value[MAX_EVENTS];
  logic [11:0] wake_level [WAKE];
  logic [11:0] conv_level [4][MAX_PERIOD];

  task automatic at(input int phase, input int count, input int b, input logic value);
    event_phase[events] = phase;
    event_count[events] = count;
    event_bit  [events] = b;
    event_value[events] = value;
    events++;
  endtask

  task automatic apply(input int phase, input int count, inout logic [11:0] level);
    for (int k = 0; k < events; k++)
      if (event_phase[k] == phase && event_count[k] == count) level[event_bit[k]] = event_value[k];
  endtask

  initial begin
    logic [11:0] level;

    // wake, counts from pd release W
    at(WAKE_PHASE,   0, PD,    1'b0);
    at(WAKE_PHASE,   1, TOP_E, 1'b1);
    at(WAKE_PHASE,   2, IN_E,  1'b1);
    at(WAKE_PHASE,   3, TOP_R, 1'b1);
    at(WAKE_PHASE,   4, IN_R,  1'b1);

    // conversion at each tint, counts from reset release t0, E the end sample
    for (int t = 0; t < 4; t++) begin
      int e;
      e = end_edge(t);
      at(t,      0, RST,   1'b0);
      at(t,      0, DRST,  1'b0);
      at(t,      3, TOP_R, 1'b0);
      at(t,      4, IN_R,  1'b0);
      at(t, e +  0, TOP_E, 1'b0);
      at(t, e +  1, IN_E,  1'b0);
      at(t, e +  2, RST,   1'b1);
      at(t, e +  2, DRST,  1'b1);
      at(t, e +  3, AZ,    1'b0);
      at(t, e +  4, OUT_R, 1'b1);
      at(t, e +  5, TOP_R, 1'b1);
      at(t, e + 15, HELD0, 1'b1);
      at(t, e + 25, TOP_R, 1'b0);
      at(t, e + 25, HELD0, 1'b0);
      at(t, e + 26, OUT_R, 1'b0);
      at(t, e + 27, AZ,    1'b1);
      at(t, e + 37, AZ,    1'b0);
      at(t, e + 38, OUT_E, 1'b1);
      at(t, e + 39, TOP_E, 1'b1);
      at(t, e + 49, HELD1, 1'b1);
      at(t, e + 59, TOP_E, 1'b0);
      at(t, e + 59, HELD1, 1'b0);
      at(t, e + 60, OUT_E, 1'b0);
      at(t, e + 61, AZ,    1'b1);
      at(t, e + 62, TOP_E, 1'b1);
      at(t, e + 63, IN_E,  1'b1);
      at(t, e + 64, TOP_R, 1'b1);
      at(t, e + 65, IN_R,  1'b1);
    end

    // Levels after each edge
    level = SAFE;
    for (int n = 0; n < WAKE; n++) begin
      apply(WAKE_PHASE, n, level);
      wake_level[n] = level;
    end
    for (int t = 0; t < 4; t++) begin
      level = wake_level[WAKE - 1];
      for (int n = 0; n < period(t); n++) begin
        apply(t, n, level);
        conv_level[t][n] = level;
      end

      // A period must end where the wake ended
      if (conv_level[t][period(t) - 1] !== wake_level[WAKE - 1])
        fail($sformatf("timing table does not close at tint %0d: %b after a period, %b after the wake",
                       t, conv_level[t][period(t) - 1], wake_level[WAKE - 1]));
    end
  end

  // ------------------------------------------------------------
  // Position in the sequence
  // ------------------------------------------------------------
  // tint is taken at each reset release edge and holds for that conversion.
  wire  arst_n = en & rst_n;
  logic armed  = 1'b0;
  int   release_edges = 0;         // clock edges since en and rst_n both went high
  int   edge_index    = 0;
  real  t_edge        = -1.0;
  int   conv_base     = -1;        // release edge of the conversion under way
  int   conv_index    = -1;        // its number since en and rst_n went high
  int   conv_tint     = 0;         // the tint taken at its release

  function automatic logic [11:0] expected();
    if (arst_n !== 1'b1 || release_edges < PD_EDGE) return SAFE;
    if (release_edges < T0_EDGE) return wake_level[release_edges - PD_EDGE];
    return conv_level[conv_tint][release_edges - conv_base];
  endfunction

  function automatic string frame();
    if (release_edges < PD_EDGE) return $sformatf("release edge %0d", release_edges);
    if (release_edges < T0_EDGE) return $sformatf("wake W+%0d", release_edges - PD_EDGE);
    return $sformatf("conversion %0d at tint %0d t0+%0d", conv_index, conv_tint, release_edges - conv_base);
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
  int period_checks  = 0;
  int read_checks [2];
  int held_checks [2];
  int held_evals     = 0;
  int safe_samples   = 0;
  int entries_en [3];              // power-down, wake, conversion
  int entries_rst[3];
  int releases       = 0;
  int conversions    = 0;          // end reads reached (held[1] edge)
  int reads_due      = 0;
  int window_checks [4];           // reset-to-end windows measured, by tint
  int window_failures = 0;
  int started_by_tint[4];          // conversions begun, by tint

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
      if (armed && high) begin
        if (en === 1'b0) entries_en[phase_of_entry]++;
        else             entries_rst[phase_of_entry]++;
      end
      high          = 1'b0;
      release_edges = 0;
      conv_base     = -1;
      conv_index    = -1;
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
  logic [11:0] want;
  logic [11:0] last = 'x;         // outputs at the last change or edge

  logic [1:0] edge_tint;

  always @(posedge clk) begin
    edge_index++;
    t_edge    = $realtime;
    edge_tint = tint;
    if (arst_n === 1'b1) begin
      release_edges++;
      if (release_edges == T0_EDGE || (conv_base >= 0 && release_edges == conv_base + period(conv_tint))) begin
        if ($isunknown(tint)) begin
          fail($sformatf("tint is %b at a reset release", tint));
          conv_tint = 0;
        end else
          conv_tint = int'(tint);
        conv_base = release_edges;
        conv_index++;
        started_by_tint[conv_tint]++;
      end
      if (conv_base >= 0 && release_edges - conv_base == end_edge(conv_tint) + 49) reads_due++;
    end
    #1;
    if (armed) begin
      level_checks++;
      if (arst_n !== 1'b1) safe_samples++;
      want = expected();
      if (outs !== want)
        for (int b = 11; b >= 0; b--)
          if (outs[b] !== want[b])
            fail($sformatf("%s: %s is %b, the table has %b", position(), bit_name(b), outs[b], want[b]));
    end
    last = outs;
  end

  // ------------------------------------------------------------
  // Every output change
  // ------------------------------------------------------------
  logic [1:0]  read_now, read_was;
  int          pd_edge = -1, t0_edge = -1, t0_tint = 0, reset_sample_edge = -1;
  int          read_start[2];
  string       read_name [2] = '{"reset", "end"};
  int          held_rise [2];

  always @(outs) begin
    if (armed) begin
      held_evals++;
      if (outs[HELD0] === 1'b1 && outs[HELD1] === 1'b1) fail("held[0] and held[1] high together");
      if (outs[HELD0] === 1'b1 && !(outs[OUT_R] === 1'b1 && outs[TOP_R] === 1'b1 &&
                                    outs[AZ] === 1'b0 && outs[OUT_E] === 1'b0))
        fail($sformatf("held[0] high outside the reset read (%s)", position()));
      if (outs[HELD1] === 1'b1 && !(outs[OUT_E] === 1'b1 && outs[TOP_E] === 1'b1 &&
                                    outs[AZ] === 1'b0 && outs[OUT_R] === 1'b0))
        fail($sformatf("held[1] high outside the end read (%s)", position()));

      if (arst_n !== 1'b1) begin
        safe_samples++;
        if (outs !== SAFE)
          fail($sformatf("outputs %b while en or rst_n is low, not the safe levels", outs));
        pd_edge = -1;
        t0_edge = -1;
        reset_sample_edge = -1;
        read_start[0] = -1;
        read_start[1] = -1;
        held_rise[0]  = -1;
        held_rise[1]  = -1;
      end else if ($realtime != t_edge) begin
        fail($sformatf("outputs changed between clock edges (%b -> %b, %s)", last, outs, position()));
      end else begin
        for (int b = 0; b < 12; b++) changes_seen += (outs[b] !== last[b]);
        measure();
      end
    end
    last = outs;
  end

  // Intervals between observed changes, in clock edges
  task automatic measure();
    if (last[PD] === 1'b1 && outs[PD] === 1'b0) begin
      pd_checks++;
      if (release_edges != PD_EDGE)
        fail($sformatf("pd released %0d clock edges after en and rst_n, the synchroniser gives %0d",
                       release_edges, PD_EDGE));
      pd_edge = edge_index;
      t0_edge = -1;
    end

    if (last[RST] === 1'b1 && outs[RST] === 1'b0) begin
      if (t0_edge < 0) begin
        wake_checks++;
        if (pd_edge < 0)
          fail("reset released before pd");
        else if (edge_index - pd_edge != WAKE)
          fail($sformatf("reset released %0d clocks after pd, the wake is %0d", edge_index - pd_edge, WAKE));
      end else begin
        period_checks++;
        if (edge_index - t0_edge != period(t0_tint))
          fail($sformatf("reset released %0d clocks after the previous release, the period at tint %0d is %0d",
                         edge_index - t0_edge, t0_tint, period(t0_tint)));
      end
      t0_edge           = edge_index;
      t0_tint           = $isunknown(edge_tint) ? 0 : int'(edge_tint);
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

    read_now = {outs[OUT_E] === 1'b1 && outs[TOP_E] === 1'b1, outs[OUT_R] === 1'b1 && outs[TOP_R] === 1'b1};
    read_was = {last[OUT_E] === 1'b1 && last[TOP_E] === 1'b1, last[OUT_R] === 1'b1 && last[TOP_R] === 1'b1};
    for (int k = 0; k < 2; k++) begin
      if (read_now[k] && !read_was[k]) read_start[k] = edge_index;
      if (!read_now[k] && read_was[k]) begin
        read_checks[k]++;
        if (read_start[k] >= 0 && edge_index - read_start[k] != READ)
          fail($sformatf("%s read lasted %0d clocks, not %0d", read_name[k],
                         edge_index - read_start[k], READ));
      end
      if (outs[k] === 1'b1 && last[k] !== 1'b1) begin
        held_rise[k] = edge_index;
        if (read_start[k] < 0 || !read_now[k])
          fail($sformatf("held[%0d] rose outside its read", k));
        else if (edge_index - read_start[k] != READ - HELD)
          fail($sformatf("held[%0d] rose %0d clocks into its read, not %0d", k,
                         edge_index - read_start[k], READ - HELD));
        if (k == 1) conversions++;
      end
      if (outs[k] !== 1'b1 && last[k] === 1'b1) begin
        held_checks[k]++;
        if (held_rise[k] >= 0 && edge_index - held_rise[k] != HELD)
          fail($sformatf("held[%0d] high %0d clocks, not %0d", k, edge_index - held_rise[k], HELD));
        if (read_now[k])
          fail($sformatf("held[%0d] fell before its read ended", k));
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
    $display("count %s intervals: %0d pd releases, %0d wakes, %0d periods", NAME, pd_checks,
             wake_checks, period_checks);
    $display("count %s tint: conversions begun at tint 0 1 2 3: %0d %0d %0d %0d, windows measured %0d %0d %0d %0d",
             NAME, started_by_tint[0], started_by_tint[1], started_by_tint[2], started_by_tint[3],
             window_checks[0], window_checks[1], window_checks[2], window_checks[3]);
    $display("count %s reads: %0d reset reads, %0d end reads, %0d held[0] and %0d held[1] pulses, %0d held evaluations",
             NAME, read_checks[0], read_checks[1], held_checks[0], held_checks[1], held_evals);
    $display("count %s safe: %0d en drops (power-down %0d, wake %0d, conversion %0d), %0d rst_n drops (power-down %0d, wake %0d, conversion %0d), %0d safe samples",
             NAME, entries_en[0] + entries_en[1] + entries_en[2], entries_en[0], entries_en[1], entries_en[2],
             entries_rst[0] + entries_rst[1] + entries_rst[2], entries_rst[0], entries_rst[1], entries_rst[2],
             safe_samples);
    $display("count %s failures: %0d", NAME, all_failures());
    switches.report();
  endtask

endmodule

// ------------------------------------------------------------
// Reads against the charge between the sampling instants
// ------------------------------------------------------------
module dhow_seq_read_check #(
  parameter NAME = "read",
  parameter real FULL_SCALE = 1.2,     // V
  parameter real RAMP       = 10e-6,   // s, full-scale ramp at tint 0, release to end sample
  parameter real TOLERANCE  = 1.2e-3   // V, 0.1% of full scale
) (
  input logic       pd,
  input logic       rst,
  input logic       top_r,
  input logic       in_r,
  input logic       top_e,
  input logic       in_e,
  input logic       az,
  input logic [1:0] held,
  input logic [1:0] csel,
  input logic [1:0] tint,
  input real        i_din,             // A, drawn from din
  input real        leak,              // A, the model's leakage into din, integrated with i_din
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

  always @(posedge held[0]) begin
    level_tag = conversion;
    v_reset   = vout;
  end

  real diff, want, error;

  always @(posedge held[1]) begin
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
