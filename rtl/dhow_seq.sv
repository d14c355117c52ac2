// ------------------------------------------------------------
// dhow_seq.sv : conversion sequencer of the dhow-ramp channel
// ------------------------------------------------------------
`timescale 1ns/1ps

// Sequence table (clock edges; W = pd release, t0 = reset release,
// E = t0 + 3 + 97 x 2^tint)
//
//   step          edge          change
//   en/rst_n low  async         pd pd_b rst drst az on; every S/H switch off; held 000
//   sync release  2 edges       two-flop synchroniser on clk
//   pd release    W             pd off, and pd_b if dual_r (rst drst az stay on)
//   track         W+1 .. W+4    top_e, in_e, top_r, in_r on
//   release       t0 = W+WAKE   rst drst off; tint and the mode registered
//   reset sample  t0+3          top_r off
//                 t0+4          in_r off
//   end sample    E             top_e off
//                 E+1           in_e off
//   read A reset  E+2           rst drst on
//                 E+3           az off
//                 E+4           out_r on
//                 E+5           top_r on
//                 E+15          held 001
//                 E+25          top_r off; held 000
//                 E+26          out_r off
//   re-zero       E+27          az on
//                 E+37          az off
//   read A end    E+38          out_e on
//                 E+39          top_e on
//                 E+49          held 010
//                 E+59          top_e off; held 000
//                 E+60          out_e off
//
//   single mode, the tail
//   re-track      E+61          az on; the next conversion's mode decided
//                 E+62          top_e on
//                 E+63          in_e on
//                 E+64          top_r on
//                 E+65          in_r on
//   next release  E+66
//   mode change   E+61          pd_b falls (next conversion dual)
//                 E+66+WAKE     next release, after the wait
//
//   dual mode, channel B read as A was, 68 clocks later
//   re-zero       E+61          az on
//                 E+71          az off
//   read B reset  E+72          out_r_b on
//                 E+73          top_r_b on
//                 E+83          held 101
//                 E+93          top_r_b off; held 000
//                 E+94          out_r_b off
//   re-zero       E+95          az on
//                 E+105         az off
//   read B end    E+106         out_e_b on
//                 E+107         top_e_b on
//                 E+117         held 110
//                 E+127         top_e_b off; held 000
//                 E+128         out_e_b off
//   re-track      E+129         az on; the next conversion's mode decided
//                 E+130         top_e on
//                 E+131         in_e on
//                 E+132         top_r on
//                 E+133         in_r on
//   next release  E+134
//   mode change   E+129         pd_b rises (next conversion single)
//                 E+134+WAKE    next release, after the wait
//
//   tint   window E-(t0+3)   E       period    period     at 10 MHz
//                                    single    dual
//   0       97 clocks        t0+100  166       234         9.7 us
//   1      194 clocks        t0+197  263       331        19.4 us
//   2      388 clocks        t0+391  457       525        38.8 us
//   3      776 clocks        t0+779  845       913        77.6 us
//
// A conversion that ends in a mode change is WAKE clocks longer (246 single, 314 dual at tint 0).
//
// held = {channel B, end read, reset read}.
//
// Channel B. Switching pd_b moves the shared PMOS master line, so channel A's load current and
// the hold amplifier's bias move for a whole wake after it: pd_b changes only with pd, or at the
// edge where az turns on after a conversion's last read. At pd release pd_b falls with pd if
// dual_r (dual registered on every clock) is high, else it stays high. At the end of each
// conversion's reads b_up <= dual_r decides the next conversion's mode; when it differs from
// this one's, pd_b moves on that edge, the re-track runs as usual, and the CTIAs stay in reset
// with az on and the pairs tracking for WAKE more clocks before the next release. dual_q <= b_up
// at each release, so a dual conversion always follows a full wake of B. B's track switches
// (top_r_b, in_r_b, top_e_b, in_e_b) change only on the edges where A's track switches change
// (the wake, the samples, the re-track), so both pairs sample on the same edges; they are off
// while pd_b is high. out_r_b, out_e_b and B's reads run in dual conversions only.
//
// tint and dual are static from the MCU. tint is registered at each reset release and dual at
// each mode decision, so a change never acts inside the conversion under way.

module dhow_seq #(
  parameter int WAKE         = 80,   // pd release to reset release, 8 us
  parameter int RESET_SAMPLE = 3,    // reset release to top_r off
  parameter int WINDOW       = 97,   // reset sample to end sample at tint 0
  parameter int READ         = 20,   // clocks a capacitor is flipped onto vout
  parameter int HELD         = 10,   // held valid, last clocks of a read
  parameter int REZERO       = 10    // az on between two reads
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] tint,
  input  logic       dual,
  output logic       pd,
  output logic       rst,
  output logic       drst,
  output logic       top_r,
  output logic       in_r,
  output logic       out_r,
  output logic       top_e,
  output logic       in_e,
  output logic       out_e,
  output logic       az,
  output logic [2:0] held,
  output logic       pd_b,
  output logic       top_r_b,
  output logic       in_r_b,
  output logic       out_r_b,
  output logic       top_e_b,
  output logic       in_e_b,
  output logic       out_e_b
);

  // Edge counts from the end sample E
  localparam int RST_ON     = 2;
  localparam int AZ_OFF     = 3;
  localparam int OUT_R_ON   = 4;
  localparam int TOP_R_ON   = 5;
  localparam int TOP_R_OFF  = TOP_R_ON + READ;
  localparam int OUT_R_OFF  = TOP_R_OFF + 1;
  localparam int AZ_MID_ON  = TOP_R_OFF + 2;
  localparam int AZ_MID_OFF = AZ_MID_ON + REZERO;
  localparam int OUT_E_ON   = AZ_MID_OFF + 1;
  localparam int TOP_E_ON   = AZ_MID_OFF + 2;
  localparam int TOP_E_OFF  = TOP_E_ON + READ;
  localparam int OUT_E_OFF  = TOP_E_OFF + 1;
  localparam int AZ_ON      = TOP_E_OFF + 2;
  localparam int TOP_E_TRK  = AZ_ON + 1;
  localparam int IN_E_TRK   = AZ_ON + 2;
  localparam int TOP_R_TRK  = AZ_ON + 3;
  localparam int IN_R_TRK   = AZ_ON + 4;
  localparam int TAIL       = AZ_ON + 5;                     // end sample to the next release
  localparam int SPAN       = AZ_ON + REZERO - AZ_OFF;       // B's reads after A's, 68
  localparam int PERIOD_MAX = RESET_SAMPLE + (WINDOW << 3) + TAIL + SPAN + WAKE;
  localparam int COUNT_BITS = $clog2(PERIOD_MAX + 1);

  typedef enum logic [1:0] {POWER_DOWN, WAKING, CONVERTING} phase_t;

  typedef struct packed {
    logic       pd, rst, drst;
    logic       top_r, in_r, out_r;
    logic       top_e, in_e, out_e;
    logic       az;
    logic [2:0] held;
    logic       pd_b;
    logic       top_r_b, in_r_b, out_r_b;
    logic       top_e_b, in_e_b, out_e_b;
  } drive_t;

  // One pair's reads
  typedef struct packed {
    logic       top_r, out_r, top_e, out_e;
    logic [1:0] held;
  } reads_t;

  // Track switches, top_r in_r top_e in_e
  typedef logic [3:0] track_t;

  // pd pd_b rst drst on, az on, every other switch off
  localparam drive_t DRIVE_OFF = 20'b111_000_000_1_000_1_000_000;

  logic                  arst_n;
  logic                  sync_0, sync_1;
  phase_t                phase, phase_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [1:0]            tint_q, tint_next;
  logic                  dual_r, dual_q, dual_q_next;
  logic                  b_up, b_up_next;            // B powered: the next conversion's mode
  track_t                track, track_next;          // A's track switches
  track_t                follow, follow_next;        // B's track switches
  logic                  release_next, decide_next, pd_b_next;
  drive_t                base_next, drive_next, drive;

  // End sample and period, counted from reset release
  function automatic int end_sample(logic [1:0] t);
    return RESET_SAMPLE + (WINDOW << t);
  endfunction

  function automatic int period(logic [1:0] t, logic d, logic change);
    return end_sample(t) + TAIL + (d ? SPAN : 0) + (change ? WAKE : 0);
  endfunction

  // Async reset, synchronised release
  assign arst_n = en & rst_n;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {sync_1, sync_0} <= 2'b00;
    else         {sync_1, sync_0} <= {sync_0, 1'b1};

  // One pair's reads, k from the end sample (B's moved by SPAN)
  function automatic reads_t pair_reads(int k);
    reads_t r;
    r.out_r = k >= OUT_R_ON && k < OUT_R_OFF;
    r.top_r = k >= TOP_R_ON && k < TOP_R_OFF;
    r.out_e = k >= OUT_E_ON && k < OUT_E_OFF;
    r.top_e = k >= TOP_E_ON && k < TOP_E_OFF;
    r.held  = {k >= TOP_E_OFF - HELD && k < TOP_E_OFF,
               k >= TOP_R_OFF - HELD && k < TOP_R_OFF};
    return r;
  endfunction

  // az between a pair's reads and outside them
  function automatic logic pair_idle(int k);
    return k < AZ_OFF || (k >= AZ_MID_ON && k < AZ_MID_OFF) || k >= AZ_ON;
  endfunction

  // A's track switches: wake, samples, re-track
  function automatic track_t tracking(phase_t p, logic [COUNT_BITS-1:0] c, logic [1:0] t, logic d);
    int n, k;
    n = int'(c);
    k = n - end_sample(t) - (d ? SPAN : 0);
    case (p)
      POWER_DOWN: return 4'b0000;
      WAKING:     return {n >= 3, n >= 4, n >= 1, n >= 2};
      default:    return {n < RESET_SAMPLE || k >= TOP_R_TRK, n < RESET_SAMPLE + 1 || k >= IN_R_TRK,
                          n < end_sample(t) || k >= TOP_E_TRK, n < end_sample(t) + 1 || k >= IN_E_TRK};
    endcase
  endfunction

  // Switch states for the clock after an edge, B's track switches and pd_b aside
  function automatic drive_t decode(phase_t p, logic [COUNT_BITS-1:0] c, logic [1:0] t, logic d);
    drive_t d_out;
    reads_t a, b;
    track_t trk;
    int n, k;
    n = int'(c);
    k = n - end_sample(t);
    trk   = tracking(p, c, t, d);
    d_out = DRIVE_OFF;
    case (p)
      POWER_DOWN: ;
      WAKING: begin
        d_out.pd = 1'b0;
        {d_out.top_r, d_out.in_r, d_out.top_e, d_out.in_e} = trk;
      end
      default: begin
        a = pair_reads(k);
        b = d ? pair_reads(k - SPAN) : '0;
        d_out.pd      = 1'b0;
        d_out.rst     = k >= RST_ON;
        d_out.drst    = k >= RST_ON;
        d_out.az      = pair_idle(k) && (!d || pair_idle(k - SPAN));
        d_out.top_r   = trk[3] || a.top_r;
        d_out.in_r    = trk[2];
        d_out.out_r   = a.out_r;
        d_out.top_e   = trk[1] || a.top_e;
        d_out.in_e    = trk[0];
        d_out.out_e   = a.out_e;
        d_out.top_r_b = b.top_r;
        d_out.out_r_b = b.out_r;
        d_out.top_e_b = b.top_e;
        d_out.out_e_b = b.out_e;
        d_out.held    = {b.held != 2'b00, a.held | b.held};
      end
    endcase
    return d_out;
  endfunction

  // B's pd_b and track switches added
  function automatic drive_t with_b(drive_t d_in, logic pd_b_in, track_t b_track);
    drive_t d_out;
    d_out          = d_in;
    d_out.pd_b     = pd_b_in;
    d_out.top_r_b  = d_in.top_r_b | b_track[3];
    d_out.in_r_b   = b_track[2];
    d_out.top_e_b  = d_in.top_e_b | b_track[1];
    d_out.in_e_b   = b_track[0];
    return d_out;
  endfunction

  // Phase and count; tint and the mode taken at each reset release, the next mode after the reads
  always_comb begin
    phase_next = phase;
    count_next = count + 1'b1;
    case (phase)
      POWER_DOWN: begin
        count_next = '0;
        if (sync_1) phase_next = WAKING;
      end
      WAKING:
        if (count == COUNT_BITS'(WAKE - 1)) begin
          phase_next = CONVERTING;
          count_next = '0;
        end
      default:
        if (count == COUNT_BITS'(period(tint_q, dual_q, b_up != dual_q) - 1)) count_next = '0;
    endcase
    release_next = phase_next == CONVERTING && count_next == '0;
    decide_next  = phase == CONVERTING
                   && count_next == COUNT_BITS'(end_sample(tint_q) + (dual_q ? SPAN : 0) + AZ_ON);
    tint_next    = release_next ? tint : tint_q;
    dual_q_next  = release_next ? b_up : dual_q;
    b_up_next    = (phase == POWER_DOWN && phase_next == WAKING) || decide_next ? dual_r : b_up;
  end

  // Channel B: pd_b from the decided mode; its track switches close only where A's close on
  // this edge, and open with A's or with pd_b
  assign base_next   = decode(phase_next, count_next, tint_next, dual_q_next);
  assign track_next  = tracking(phase_next, count_next, tint_next, dual_q_next);
  assign pd_b_next   = base_next.pd | ~b_up_next;
  assign follow_next = pd_b_next ? 4'b0000 : track_next & (follow | ~track);
  assign drive_next  = with_b(base_next, pd_b_next, follow_next);

  // Registered state and outputs
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      phase  <= POWER_DOWN;
      count  <= '0;
      tint_q <= 2'b00;
      dual_r <= 1'b0;
      dual_q <= 1'b0;
      b_up   <= 1'b0;
      track  <= 4'b0000;
      follow <= 4'b0000;
      drive  <= DRIVE_OFF;
    end else begin
      phase  <= phase_next;
      count  <= count_next;
      tint_q <= tint_next;
      dual_r <= dual;
      dual_q <= dual_q_next;
      b_up   <= b_up_next;
      track  <= track_next;
      follow <= follow_next;
      drive  <= drive_next;
    end

  assign {pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az, held,
          pd_b, top_r_b, in_r_b, out_r_b, top_e_b, in_e_b, out_e_b} = drive;

endmodule
