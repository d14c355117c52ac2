// ------------------------------------------------------------
// dhow_ramp_rnm.sv : real-number model of the dhow-ramp macro
// ------------------------------------------------------------
`timescale 1ns/1ps

// Parameters and the block simulation that gives each (meas/model_bench.py,
// benches/model_ctia.sp on ctia_core with bias_gen, benches/model_sh.sp on sh
// with bias_gen). Defaults are the typical corner's, from the model bench's runs at tt
// of commit ffa7ba9 (V_SOFT read from the csel 0 run's waveform, I_LEAK and V_LOW from the
// csel 0 run); csel n uses the entries ending in n.
//
//   name       unit  block run    meaning
//   V_PD       V     ctia         CTIA output in power-down
//   V_RESET    V     ctia         CTIA output in reset, settled (its trip point)
//   TAU_WAKE   s     ctia         settling of the reset level after pd release
//   V_LOW      V     ctia         lowest CTIA output, where the loop lets go
//   V_SOFT     V     ctia         width of the output's bend into V_LOW
//   I_LEAK     A     ctia         leakage into din, integrated with the input
//   CFn        F     ctia         feedback capacitance at csel n, as integrated
//   STEPn      V     ctia         output step at reset release, csel n
//   TAUn       s     ctia         integrating loop's lag, csel n
//   GAIN_R     V/V   sh           read of the reset sample, slope
//   OFFS_R     V     sh           read of the reset sample, offset
//   GAIN_E     V/V   sh           read of the end sample, slope
//   OFFS_E     V     sh           read of the end sample, offset
//   V_IDLE     V     sh           vout with az on (hold amplifier in unity gain)
//   TAU_READ   s     sh           settling of vout at the start of a read
//   V_OFF      V     sh           vout in power-down (output parked)

module dhow_ramp_rnm #(
  parameter real V_PD     = 1.106,
  parameter real V_RESET  = 2.711,
  parameter real TAU_WAKE = 0.595e-6,
  parameter real V_LOW    = 0.021,
  parameter real V_SOFT   = 0.157,
  parameter real I_LEAK   = 2.2e-12,
  parameter real CF0      = 0.2557e-12,
  parameter real CF1      = 0.5091e-12,
  parameter real CF2      = 1.019e-12,
  parameter real CF3      = 2.036e-12,
  parameter real STEP0    = -4.77e-3,
  parameter real STEP1    = -1.87e-3,
  parameter real STEP2    = -0.53e-3,
  parameter real STEP3    = 0.0,
  parameter real TAU0     = 7.0e-9,
  parameter real TAU1     = 5.6e-9,
  parameter real TAU2     = 6.1e-9,
  parameter real TAU3     = 8.4e-9,
  parameter real GAIN_R   = 1.0000,
  parameter real OFFS_R   = 6.39e-3,
  parameter real GAIN_E   = 0.9999,
  parameter real OFFS_E   = 6.60e-3,
  parameter real V_IDLE   = 1.649,
  parameter real TAU_READ = 82e-9,
  parameter real V_OFF    = 0.0,
  parameter real AVDD_MIN = 2.9,     // V, analog supply range's floor less 0.1 V
  parameter real DVDD_MIN = 0.6,     // V, dvdd_ok's trip
  parameter real IBIAS_MIN = 0.5e-6, // A, half the bench's bias current
  parameter real DT_NS    = 5.0      // ns, integration step
) (
  input  real  avdd,    // V
  input  real  dvdd,    // V
  input  real  vdet,    // V, detector bias; held at din, never reaches out
  input  real  ibias,   // A, into the ibias pin
  input  real  i_din,   // A, photocurrent drawn from din
  input  logic csel0,
  input  logic csel1,
  input  logic pd,
  input  logic rst,
  input  logic drst,
  input  logic top_r,
  input  logic in_r,
  input  logic out_r,
  input  logic top_e,
  input  logic in_e,
  input  logic out_e,
  input  logic az,
  output real  vout,    // V, hold amplifier output
  output real  v_ctia   // V, CTIA output (internal node out, for plots)
);

  localparam real DT = DT_NS * 1e-9;

  // ------------------------------------------------------------
  // Supplies and power-down
  // ------------------------------------------------------------
  // dvdd below dvdd_ok's trip forces the safe levels: pd, rst, drst on,
  // every S/H switch off.
  logic safe, powered;
  real  t_up;           // s, time since the biases were released
  real  bias;           // 0 to 1, settled share of the bias lines

  assign safe    = dvdd < DVDD_MIN;
  assign powered = avdd >= AVDD_MIN && !safe && pd === 1'b0 && ibias >= IBIAS_MIN;

  // ------------------------------------------------------------
  // Setting
  // ------------------------------------------------------------
  logic [1:0] sel;
  real cf, step, tau;

  assign sel = {csel1, csel0};

  always @*
    case (sel)
      2'd0:    begin cf = CF0; step = STEP0; tau = TAU0; end
      2'd1:    begin cf = CF1; step = STEP1; tau = TAU1; end
      2'd2:    begin cf = CF2; step = STEP2; tau = TAU2; end
      default: begin cf = CF3; step = STEP3; tau = TAU3; end
    endcase

  // ------------------------------------------------------------
  // CTIA
  // ------------------------------------------------------------
  // In reset the output sits at the amplifier's trip point, reached with
  // TAU_WAKE after power-down. At release it steps by STEPn, then follows
  //   v_ideal = v_start - (q_in + q_leak) / CFn
  //   v_limit = V_LOW + V_SOFT ln(1 + exp((v_ideal - V_LOW) / V_SOFT))
  // through the loop's first-order lag TAUn.
  logic resetting, sw_r, sw_e, top_r_on, top_e_on;
  real  v_trip, v_start, v_ideal, v_limit, q;
  real  s_r, s_e;       // V, CTIA output held on Cs_r and Cs_e
  real  v_cs_r, v_cs_e; // V, bottom plates while tracking

  assign resetting = !powered || rst !== 1'b0 || drst !== 1'b0 || safe;
  assign top_r_on  = powered && top_r === 1'b1;
  assign top_e_on  = powered && top_e === 1'b1;
  assign sw_r      = top_r_on && in_r === 1'b1 && az === 1'b1;
  assign sw_e      = top_e_on && in_e === 1'b1 && az === 1'b1;

  initial begin
    t_up    = 0.0;
    bias    = 0.0;
    q       = 0.0;
    v_trip  = V_PD;
    v_start = V_PD;
    v_ideal = V_PD;
    v_ctia  = V_PD;
    s_r     = V_PD;
    s_e     = V_PD;
    vout    = V_OFF;
  end

  // Power-down parks the state, and the loop waits for power to return, so long gaps between
  // bursts cost no steps.
  logic parked = 1'b0;

  always begin
    if (parked) @(posedge powered);
    #(DT_NS);

    // bias lines
    if (powered) begin
      t_up = t_up + DT;
      bias = 1.0 - $exp(-t_up / TAU_WAKE);
    end else begin
      t_up = 0.0;
      bias = 0.0;
    end
    v_trip = V_PD + (V_RESET - V_PD) * bias;

    // integrator
    if (resetting) begin
      q       = 0.0;
      v_start = v_trip + step;
      v_ctia  = powered ? v_trip : V_PD;
    end else begin
      q       = q + (i_din + I_LEAK) * DT;
      v_ideal = v_start - q / cf;
      v_limit = v_ideal - V_LOW > 30.0 * V_SOFT ? v_ideal
                : V_LOW + V_SOFT * $ln(1.0 + $exp((v_ideal - V_LOW) / V_SOFT));
      v_ctia  = v_limit + (v_ctia - v_limit) * $exp(-DT / tau);
      if (v_ctia > avdd) v_ctia = avdd;
    end

    // sampling capacitors track while both of their switches are on
    if (sw_r) s_r = v_ctia;
    if (sw_e) s_e = v_ctia;

    // hold amplifier: unity gain, a read, or holding its output
    if (!powered)
      vout = V_OFF;
    else if (az === 1'b1)
      vout = vout + (V_IDLE - vout) * (1.0 - $exp(-DT / TAU_READ));
    else if (out_r === 1'b1 && top_r_on && out_e !== 1'b1)
      vout = vout + (GAIN_R * s_r + OFFS_R - vout) * (1.0 - $exp(-DT / TAU_READ));
    else if (out_e === 1'b1 && top_e_on && out_r !== 1'b1)
      vout = vout + (GAIN_E * s_e + OFFS_E - vout) * (1.0 - $exp(-DT / TAU_READ));

    parked = !powered;
  end

endmodule
