// ------------------------------------------------------------
// dhow_seq.sv : conversion sequencer of the dhow-ramp channel
// ------------------------------------------------------------
`timescale 1ns/1ps

// Sequence table (clock edges; W = pd release, t0 = reset release,
// E = t0 + 3 + 97 x 2^tint, P = E + 66 - t0 = 69 + 97 x 2^tint)
//
//   step          edge          change
//   en/rst_n low  async         pd rst drst az on; top_* in_* out_* off; held 00
//   sync release  2 edges       two-flop synchroniser on clk
//   pd release    W             pd off (rst drst az stay on)
//   track         W+1 .. W+4    top_e, in_e, top_r, in_r on
//   release       t0 = W+WAKE   rst drst off; tint registered
//   reset sample  t0+3          top_r off
//                 t0+4          in_r off
//   end sample    E             top_e off
//                 E+1           in_e off
//   read reset    E+2           rst drst on
//                 E+3           az off
//                 E+4           out_r on
//                 E+5           top_r on
//                 E+15          held 01
//                 E+25          top_r off; held 00
//                 E+26          out_r off
//   re-zero       E+27          az on
//                 E+37          az off
//   read end      E+38          out_e on
//                 E+39          top_e on
//                 E+49          held 10
//                 E+59          top_e off; held 00
//                 E+60          out_e off
//   re-track      E+61          az on
//                 E+62          top_e on
//                 E+63          in_e on
//                 E+64          top_r on
//                 E+65          in_r on
//   next release  E+66 = t0+P   rst drst off; tint registered
//
//   tint   window E-(t0+3)   E      P     at 10 MHz
//   0       97 clocks        t0+100  166   9.7 us
//   1      194 clocks        t0+197  263  19.4 us
//   2      388 clocks        t0+391  457  38.8 us
//   3      776 clocks        t0+779  845  77.6 us
//
// tint is static from the MCU. It is registered at each reset release, so a change takes
// effect at the next conversion and never inside one.

module dhow_seq #(
  parameter int WAKE         = 80,   // pd release to reset release, 8 us
  parameter int RESET_SAMPLE = 3,    // reset release to top_r off
  parameter int WINDOW       = 97,   // reset sample to end sample at tint 0
  parameter int READ         = 20,   // clocks a capacitor is flipped onto vout
  parameter int HELD         = 10,   // held valid, last clocks of a read
  parameter int REZERO       = 10    // az on between the two reads
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] tint,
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
  output logic [1:0] held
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
  localparam int PERIOD_MAX = RESET_SAMPLE + (WINDOW << 3) + TAIL;
  localparam int COUNT_BITS = $clog2((WAKE > PERIOD_MAX ? WAKE : PERIOD_MAX) + 1);

  typedef enum logic [1:0] {POWER_DOWN, WAKING, CONVERTING} phase_t;

  typedef struct packed {
    logic       pd, rst, drst;
    logic       top_r, in_r, out_r;
    logic       top_e, in_e, out_e;
    logic       az;
    logic [1:0] held;
  } drive_t;

  // pd rst drst on, az on, every other switch off
  localparam drive_t DRIVE_OFF = 12'b111_000_000_1_00;

  logic                  arst_n;
  logic                  sync_0, sync_1;
  phase_t                phase, phase_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [1:0]            tint_q, tint_next;
  drive_t                drive;

  // End sample and period, counted from reset release
  function automatic int end_sample(logic [1:0] t);
    return RESET_SAMPLE + (WINDOW << t);
  endfunction

  function automatic int period(logic [1:0] t);
    return end_sample(t) + TAIL;
  endfunction

  // Async reset, synchronised release
  assign arst_n = en & rst_n;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {sync_1, sync_0} <= 2'b00;
    else         {sync_1, sync_0} <= {sync_0, 1'b1};

  // Phase and count; tint taken at each reset release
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
        if (count == COUNT_BITS'(period(tint_q) - 1)) count_next = '0;
    endcase
    tint_next = (phase_next == CONVERTING && count_next == '0) ? tint : tint_q;
  end

  // Switch states for the clock after an edge
  function automatic drive_t decode(phase_t p, logic [COUNT_BITS-1:0] c, logic [1:0] t);
    drive_t d;
    int n, k;
    n = int'(c);
    k = n - end_sample(t);
    d = DRIVE_OFF;
    case (p)
      POWER_DOWN: ;
      WAKING: begin
        d.pd    = 1'b0;
        d.top_e = n >= 1;
        d.in_e  = n >= 2;
        d.top_r = n >= 3;
        d.in_r  = n >= 4;
      end
      default: begin
        d.pd    = 1'b0;
        d.rst   = k >= RST_ON;
        d.drst  = k >= RST_ON;
        d.az    = k < AZ_OFF || (k >= AZ_MID_ON && k < AZ_MID_OFF) || k >= AZ_ON;
        d.top_r = n < RESET_SAMPLE || (k >= TOP_R_ON && k < TOP_R_OFF) || k >= TOP_R_TRK;
        d.in_r  = n < RESET_SAMPLE + 1 || k >= IN_R_TRK;
        d.out_r = k >= OUT_R_ON && k < OUT_R_OFF;
        d.top_e = k < 0 || (k >= TOP_E_ON && k < TOP_E_OFF) || k >= TOP_E_TRK;
        d.in_e  = k < 1 || k >= IN_E_TRK;
        d.out_e = k >= OUT_E_ON && k < OUT_E_OFF;
        d.held  = {k >= TOP_E_OFF - HELD && k < TOP_E_OFF,
                   k >= TOP_R_OFF - HELD && k < TOP_R_OFF};
      end
    endcase
    return d;
  endfunction

  // Registered state and outputs
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      phase  <= POWER_DOWN;
      count  <= '0;
      tint_q <= 2'b00;
      drive  <= DRIVE_OFF;
    end else begin
      phase  <= phase_next;
      count  <= count_next;
      tint_q <= tint_next;
      drive  <= decode(phase_next, count_next, tint_next);
    end

  assign {pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az, held} = drive;

endmodule
