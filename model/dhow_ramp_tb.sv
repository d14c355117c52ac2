// ------------------------------------------------------------
// dhow_ramp_tb.sv : sequencer and real-number model, stimulus from a file
// ------------------------------------------------------------
`timescale 1ns/1ps

// The stimulus file holds one "time_ns current_a en" line a point, times rising: the
// photocurrent is linear between points and en steps at each. Every conversion prints
// "read <n> <reset_time_ns> <reset_level_v> <end_level_v> <charge_c>", the levels taken at
// the rising edges of held[0] and held[1] and the charge integrated between the two sampling
// instants (top_r falling, then top_e falling). Model parameters come in by the macro
// RNM_PARAMS, an override list, else the model's defaults hold. tint goes to the sequencer
// only: the integration time changes no parameter of the analog.
//
//   +stimulus=<file>  +csel=<0..3>  +tint=<0..3>  +stop_us=<time>
module dhow_ramp_tb;

  localparam real VDD   = 3.3;
  localparam real DVDD  = 1.2;
  localparam real IBIAS = 1e-6;
  localparam int  MAX_POINTS = 100000;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0;
  logic csel0, csel1;
  logic [1:0] tint;
  logic pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az;
  logic [1:0] held;
  real  i_din = 0.0, vout, v_ctia;

  dhow_seq sequencer (
    .clk, .rst_n, .en, .tint, .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az, .held
  );

`ifdef RNM_PARAMS
  dhow_ramp_rnm #(`RNM_PARAMS) macro (
`else
  dhow_ramp_rnm macro (
`endif
    .avdd(VDD), .dvdd(DVDD), .vdet(1.0), .ibias(IBIAS), .i_din, .csel0, .csel1,
    .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az, .vout, .v_ctia
  );

  // Clock: 10 MHz, first rising edge at 51 ns as in the channel bench
  initial begin
    #51;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // Stimulus
  real    point_t [MAX_POINTS];
  real    point_i [MAX_POINTS];
  int     point_en[MAX_POINTS];
  int     points;
  int     setting;
  int     time_setting;
  real    stop_us;
  string  path;

  initial begin
    int fd, code;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus file");
    if (!$value$plusargs("csel=%d", setting) || setting < 0 || setting > 3) $fatal(1, "no +csel of 0 to 3");
    if (!$value$plusargs("tint=%d", time_setting) || time_setting < 0 || time_setting > 3)
      $fatal(1, "no +tint of 0 to 3");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    {csel1, csel0} = 2'(setting);
    tint = 2'(time_setting);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    points = 0;
    while (!$feof(fd) && points < MAX_POINTS) begin
      code = $fscanf(fd, "%f %f %d\n", point_t[points], point_i[points], point_en[points]);
      if (code == 3) points++;
      else if (code > 0 || !$feof(fd)) $fatal(1, "%s: unreadable line after point %0d", path, points);
    end
    $fclose(fd);
    if (points < 2) $fatal(1, "%s: fewer than two points", path);
  end

  // Reads at the held edges and the charge between the sampling instants
  real charge = 0.0, sampled = 0.0, reset_level = 0.0, reset_time = 0.0;
  int  count = 0;
  logic integrating = 1'b0;

  // Current and en follow the points on a 1 ns grid while en is high; with en low the bench
  // jumps to the next point, since nothing integrates in power-down.
  initial begin
    int k;
    #0;
    k = 0;
    forever begin
      while (k + 1 < points && $realtime >= point_t[k + 1]) k++;
      en = point_en[k] != 0;
      if (k + 1 < points)
        i_din = point_i[k] + (point_i[k + 1] - point_i[k])
                * ($realtime - point_t[k]) / (point_t[k + 1] - point_t[k]);
      else
        i_din = point_i[k];
      if (integrating) charge = charge + i_din * 1e-9;
      if (en || integrating) #1;
      else if (k + 1 < points) #(point_t[k + 1] - $realtime);
      else #1000;
    end
  end

  always @(negedge top_r) if (!pd) begin
    charge      = 0.0;
    integrating = 1'b1;
  end

  always @(negedge top_e) if (integrating) begin
    integrating = 1'b0;
    sampled     = charge;
  end

  always @(posedge held[0]) begin
    reset_level = vout;
    reset_time  = $realtime;
  end

  always @(posedge held[1]) begin
    $display("read %0d %.3f %.9f %.9f %.6e", count, reset_time, reset_level, vout, sampled);
    count++;
  end

  initial begin
    #1;
    #(stop_us * 1000.0);
    $display("conversions %0d", count);
    $finish;
  end

endmodule
