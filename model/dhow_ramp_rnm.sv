// ------------------------------------------------------------
// dhow_ramp_rnm.sv : real-number model of the dhow-ramp macro
// ------------------------------------------------------------
`timescale 1ns/1ps

// Parameters and the block simulation that gives each (meas/model_bench.py,
// benches/model_ctia.sp on ctia_core with bias_gen, benches/model_sh.sp on sh
// with bias_gen). Defaults are the typical corner's, from the model bench's runs at tt
// of commit ffa7ba9 (V_SOFT read from the csel 0 run's waveform, I_LEAK and V_LOW from the
// csel 0 run); csel n uses the entries ending in n. Channel B is a second placement of the same
// CTIA core, so its own entries (suffix _B) default to A's; its pair is matched to A's on the
// same hold amplifier and reads through the same GAIN and OFFS entries.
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
//   TAU_READ   s     sh           settling of vout at the start of a read, from the level it kept
//   SLEW_READ  V/s   sh           fastest fall of vout in a read (the output stage's sink into 10 pF)
//   V_OFF      V     sh           vout in power-down (output parked)
//   V_RESET_B  V     ctia         channel B: CTIA output in reset, settled
//   TAU_WAKE_B s     ctia         channel B: settling of the reset level after pd_b release
//   V_LOW_B    V     ctia         channel B: lowest CTIA output
//   V_SOFT_B   V     ctia         channel B: width of the output's bend into V_LOW_B
//   I_LEAK_B   A     ctia         channel B: leakage into din_b
//   CF_Bn      F     ctia         channel B: feedback capacitance at csel_b n
//   STEP_Bn    V     ctia         channel B: output step at reset release, csel_b n
//   TAU_Bn     s     ctia         channel B: integrating loop's lag, csel_b n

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
  parameter real TAU_READ = 82e-9,
  parameter real SLEW_READ = 2.5e6,
  parameter real V_OFF    = 0.0,
  parameter real V_RESET_B  = V_RESET,
  parameter real TAU_WAKE_B = TAU_WAKE,
  parameter real V_LOW_B    = V_LOW,
  parameter real V_SOFT_B   = V_SOFT,
  parameter real I_LEAK_B   = I_LEAK,
  parameter real CF_B0    = CF0,
  parameter real CF_B1    = CF1,
  parameter real CF_B2    = CF2,
  parameter real CF_B3    = CF3,
  parameter real STEP_B0  = STEP0,
  parameter real STEP_B1  = STEP1,
  parameter real STEP_B2  = STEP2,
  parameter real STEP_B3  = STEP3,
  parameter real TAU_B0   = TAU0,
  parameter real TAU_B1   = TAU1,
  parameter real TAU_B2   = TAU2,
  parameter real TAU_B3   = TAU3,
  parameter real AVDD_MIN = 2.9,     // V, analog supply range's floor less 0.1 V
  parameter real DVDD_MIN = 0.6,     // V, dvdd_ok's trip
  parameter real IBIAS_MIN = 0.5e-6, // A, half the bench's bias current
  parameter real DT_NS    = 5.0      // ns, integration step
) (
  input  real  avdd,     // V
  input  real  dvdd,     // V
  input  real  vdet,     // V, detector bias; held at din and din_b, never reaches out
  input  real  ibias,    // A, into the ibias pin
  input  real  i_din,    // A, photocurrent drawn from din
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
  input  real  i_din_b,  // A, photocurrent drawn from din_b
  input  logic csel_b0,
  input  logic csel_b1,
  input  logic pd_b,
  input  logic top_r_b,
  input  logic in_r_b,
  input  logic out_r_b,
  input  logic top_e_b,
  input  logic in_e_b,
  input  logic out_e_b,
  output real  vout,     // V, hold amplifier output
  output real  v_ctia,   // V, channel A's CTIA output (internal node out, for plots)
  output real  v_ctia_b  // V, channel B's CTIA output
);

  localparam real DT = DT_NS * 1e-9;
  localparam int  A  = 0;
  localparam int  B  = 1;

  // ------------------------------------------------------------
  // Supplies and power-down
  // ------------------------------------------------------------
  // dvdd below dvdd_ok's trip forces the safe levels: pd, pd_b, rst, drst on,
  // every S/H switch off. pd powers the bias and the hold amplifier down with
  // both channels; pd_b cuts channel B's branches alone.
  logic safe, powered;
  logic up[2];          // a channel's CTIA biased
  real  t_up[2];        // s, time since its bias lines were released
  real  bias;           // 0 to 1, settled share of its bias lines

  assign safe    = dvdd < DVDD_MIN;
  assign powered = avdd >= AVDD_MIN && !safe && pd === 1'b0 && ibias >= IBIAS_MIN;
  assign up[A]   = powered;
  assign up[B]   = powered && pd_b === 1'b0;

  // ------------------------------------------------------------
  // Each channel's parameters and setting
  // ------------------------------------------------------------
  real v_reset[2], tau_wake[2], v_low[2], v_soft[2], i_leak[2];
  real i_in[2];
  logic [1:0] sel[2];

  initial begin
    v_reset[A]  = V_RESET;    v_reset[B]  = V_RESET_B;
    tau_wake[A] = TAU_WAKE;   tau_wake[B] = TAU_WAKE_B;
    v_low[A]    = V_LOW;      v_low[B]    = V_LOW_B;
    v_soft[A]   = V_SOFT;     v_soft[B]   = V_SOFT_B;
    i_leak[A]   = I_LEAK;     i_leak[B]   = I_LEAK_B;
  end

  assign sel[A] = {csel1, csel0};
  assign sel[B] = {csel_b1, csel_b0};

  // Entries of channel c at setting s; an unknown setting reads as csel 3
  function automatic int entry(input int c, input logic [1:0] s);
    return 4 * c + ($isunknown(s) ? 3 : int'(s));
  endfunction

  function automatic real cf_of(input int k);
    case (k)
      0: return CF0;    1: return CF1;    2: return CF2;    3: return CF3;
      4: return CF_B0;  5: return CF_B1;  6: return CF_B2;  default: return CF_B3;
    endcase
  endfunction

  function automatic real step_of(input int k);
    case (k)
      0: return STEP0;    1: return STEP1;    2: return STEP2;    3: return STEP3;
      4: return STEP_B0;  5: return STEP_B1;  6: return STEP_B2;  default: return STEP_B3;
    endcase
  endfunction

  function automatic real tau_of(input int k);
    case (k)
      0: return TAU0;    1: return TAU1;    2: return TAU2;    3: return TAU3;
      4: return TAU_B0;  5: return TAU_B1;  6: return TAU_B2;  default: return TAU_B3;
    endcase
  endfunction

  // ------------------------------------------------------------
  // CTIAs
  // ------------------------------------------------------------
  // In reset the output sits at the amplifier's trip point, reached with
  // TAU_WAKE after power-down. At release it steps by STEPn, then follows
  //   v_ideal = v_start - (q_in + q_leak) / CFn
  //   v_limit = V_LOW + V_SOFT ln(1 + exp((v_ideal - V_LOW) / V_SOFT))
  // through the loop's first-order lag TAUn. Channel B uses its _B entries.
  logic resetting[2];
  real  v_trip, v_ideal, v_limit, cf, tau;
  real  q[2], v_start[2], v_out[2];

  assign resetting[A] = !up[A] || rst !== 1'b0 || drst !== 1'b0 || safe;
  assign resetting[B] = !up[B] || rst !== 1'b0 || drst !== 1'b0 || safe;

  // ------------------------------------------------------------
  // Sampling pairs on the hold amplifier
  // ------------------------------------------------------------
  // Each pair's capacitors track their CTIA while their top and input
  // switches and az are on; a read flips one capacitor onto vout.
  logic top_r_on[2], top_e_on[2], sw_r[2], sw_e[2], reading;
  real  s_r[2], s_e[2];  // V, CTIA output held on each pair's Cs_r and Cs_e

  assign top_r_on[A] = powered && top_r === 1'b1;
  assign top_e_on[A] = powered && top_e === 1'b1;
  assign top_r_on[B] = powered && top_r_b === 1'b1;
  assign top_e_on[B] = powered && top_e_b === 1'b1;
  assign sw_r[A]     = top_r_on[A] && in_r === 1'b1 && az === 1'b1;
  assign sw_e[A]     = top_e_on[A] && in_e === 1'b1 && az === 1'b1;
  assign sw_r[B]     = top_r_on[B] && in_r_b === 1'b1 && az === 1'b1;
  assign sw_e[B]     = top_e_on[B] && in_e_b === 1'b1 && az === 1'b1;

  // one output switch on, the other three off
  assign reading = (out_r === 1'b1) + (out_e === 1'b1) + (out_r_b === 1'b1) + (out_e_b === 1'b1) == 1;

  initial begin
    for (int c = A; c <= B; c++) begin
      t_up[c]    = 0.0;
      q[c]       = 0.0;
      v_start[c] = V_PD;
      v_out[c]   = V_PD;
      s_r[c]     = V_PD;
      s_e[c]     = V_PD;
    end
    bias     = 0.0;
    v_trip   = V_PD;
    v_ideal  = V_PD;
    v_ctia   = V_PD;
    v_ctia_b = V_PD;
    vout     = V_OFF;
  end

  // One step of a read: first-order toward the level, a fall limited to the slew rate.
  function automatic real read_step(input real error);
    real step;
    step = error * (1.0 - $exp(-DT / TAU_READ));
    if (step < -SLEW_READ * DT) step = -SLEW_READ * DT;
    return step;
  endfunction

  // Power-down parks the state, and the loop waits for power to return, so long gaps between
  // bursts cost no steps.
  logic parked = 1'b0;

  always begin
    if (parked) @(posedge powered);
    #(DT_NS);
    i_in[A] = i_din;
    i_in[B] = i_din_b;

    for (int c = A; c <= B; c++) begin
      cf  = cf_of(entry(c, sel[c]));
      tau = tau_of(entry(c, sel[c]));

      // bias lines
      if (up[c]) begin
        t_up[c] = t_up[c] + DT;
        bias    = 1.0 - $exp(-t_up[c] / tau_wake[c]);
      end else begin
        t_up[c] = 0.0;
        bias    = 0.0;
      end
      v_trip = V_PD + (v_reset[c] - V_PD) * bias;

      // integrator
      if (resetting[c]) begin
        q[c]       = 0.0;
        v_start[c] = v_trip + step_of(entry(c, sel[c]));
        v_out[c]   = up[c] ? v_trip : V_PD;
      end else begin
        q[c]     = q[c] + (i_in[c] + i_leak[c]) * DT;
        v_ideal  = v_start[c] - q[c] / cf;
        v_limit  = v_ideal - v_low[c] > 30.0 * v_soft[c] ? v_ideal
                   : v_low[c] + v_soft[c] * $ln(1.0 + $exp((v_ideal - v_low[c]) / v_soft[c]));
        v_out[c] = v_limit + (v_out[c] - v_limit) * $exp(-DT / tau);
        if (v_out[c] > avdd) v_out[c] = avdd;
      end

      // sampling capacitors track while both of their switches are on
      if (sw_r[c]) s_r[c] = v_out[c];
      if (sw_e[c]) s_e[c] = v_out[c];
    end
    v_ctia   = v_out[A];
    v_ctia_b = v_out[B];

    // hold amplifier: a read, or holding its output; with az on the output switch is open and
    // vout keeps the last read (V_OFF after power-down). A read settles toward its level with
    // TAU_READ and falls no faster than SLEW_READ.
    if (!powered)
      vout = V_OFF;
    else if (az === 1'b1)
      vout = vout;
    else if (reading && out_r === 1'b1 && top_r_on[A])
      vout = vout + read_step(GAIN_R * s_r[A] + OFFS_R - vout);
    else if (reading && out_e === 1'b1 && top_e_on[A])
      vout = vout + read_step(GAIN_E * s_e[A] + OFFS_E - vout);
    else if (reading && out_r_b === 1'b1 && top_r_on[B])
      vout = vout + read_step(GAIN_R * s_r[B] + OFFS_R - vout);
    else if (reading && out_e_b === 1'b1 && top_e_on[B])
      vout = vout + read_step(GAIN_E * s_e[B] + OFFS_E - vout);

    parked = !powered;
  end

endmodule
