// ------------------------------------------------------------
// dhow_ramp_tb.sv : sequencer and real-number model, stimulus from a file
// ------------------------------------------------------------
`timescale 1ns/1ps

// The stimulus file holds one "time_ns current_a en [current_b_a]" line a point, times rising:
// the photocurrents are linear between points and en steps at each. The fourth column is
// channel B's current; a line without it gives B no current at that point. Every conversion
// prints "read <n> <reset_time_ns> <reset_level_v> <end_level_v> <charge_c>" for channel A,
// the levels taken at the rises of held 001 and 010 and the charge integrated between A's two
// sampling instants (top_r falling, then top_e falling). Every dual conversion also prints
// "read_b <n> ..." for channel B, from held 101 and 110 and B's own sampling instants. The run
// ends with "conversions <n>" and "conversions_b <n>". Model parameters come in by the macro
// RNM_PARAMS, an override list, else the model's defaults hold. tint and dual go to the
// sequencer only: the integration time changes no parameter of the analog.
//
//   +stimulus=<file>  +csel=<0..3>  +tint=<0..3>  +stop_us=<time>  [+dual=<0|1>  +csel_b=<0..3>]
module dhow_ramp_tb;

  localparam real VDD   = 3.3;
  localparam real DVDD  = 1.2;
  localparam real IBIAS = 1e-6;
  localparam int  MAX_POINTS = 100000;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0;
  logic csel0, csel1, csel_b0, csel_b1, dual;
  logic [1:0] tint;
  logic pd, rst, drst, top_r, in_r, out_r, top_e, in_e, out_e, az;
  logic pd_b, top_r_b, in_r_b, out_r_b, top_e_b, in_e_b, out_e_b;
  logic [2:0] held;
  real  i_din = 0.0, i_din_b = 0.0, vout, v_ctia, v_ctia_b;

  dhow_seq sequencer (
    .clk, .rst_n, .en, .tint, .dual, .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az,
    .held, .pd_b, .top_r_b, .in_r_b, .out_r_b, .top_e_b, .in_e_b, .out_e_b
  );

`ifdef RNM_PARAMS
  dhow_ramp_rnm #(`RNM_PARAMS) macro (
`else
  dhow_ramp_rnm macro (
`endif
    .avdd(VDD), .dvdd(DVDD), .vdet(1.0), .ibias(IBIAS), .i_din, .csel0, .csel1,
    .pd, .rst, .drst, .top_r, .in_r, .out_r, .top_e, .in_e, .out_e, .az,
    .i_din_b, .csel_b0, .csel_b1, .pd_b, .top_r_b, .in_r_b, .out_r_b, .top_e_b, .in_e_b, .out_e_b,
    .vout, .v_ctia, .v_ctia_b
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
  real    point_ib[MAX_POINTS];
  int     point_en[MAX_POINTS];
  int     points;
  int     setting, setting_b, time_setting, mode;
  real    stop_us;
  string  path, line;

  initial begin
    int fd, code;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus file");
    if (!$value$plusargs("csel=%d", setting) || setting < 0 || setting > 3) $fatal(1, "no +csel of 0 to 3");
    if (!$value$plusargs("tint=%d", time_setting) || time_setting < 0 || time_setting > 3)
      $fatal(1, "no +tint of 0 to 3");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    if (!$value$plusargs("dual=%d", mode)) mode = 0;
    if (mode < 0 || mode > 1) $fatal(1, "+dual is %0d, not 0 or 1", mode);
    if (!$value$plusargs("csel_b=%d", setting_b)) setting_b = setting;
    if (setting_b < 0 || setting_b > 3) $fatal(1, "+csel_b is %0d, not 0 to 3", setting_b);
    {csel1, csel0}     = 2'(setting);
    {csel_b1, csel_b0} = 2'(setting_b);
    tint = 2'(time_setting);
    dual = mode != 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    points = 0;
    while (!$feof(fd) && points < MAX_POINTS) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      point_ib[points] = 0.0;
      code = $sscanf(line, "%f %f %d %f", point_t[points], point_i[points], point_en[points], point_ib[points]);
      if (code == 3 || code == 4) points++;
      else if (line != "\n" || !$feof(fd)) $fatal(1, "%s: unreadable line after point %0d", path, points);
    end
    $fclose(fd);
    if (points < 2) $fatal(1, "%s: fewer than two points", path);
  end

  // Current and en follow the points on a 1 ns grid while en is high; with en low the bench
  // jumps to the next point, since nothing integrates in power-down.
  real charge = 0.0, charge_b = 0.0;
  logic integrating = 1'b0, integrating_b = 1'b0;

  function automatic real between(input real a, input real b, input int k);
    if (k + 1 >= points) return a;
    return a + (b - a) * ($realtime - point_t[k]) / (point_t[k + 1] - point_t[k]);
  endfunction

  initial begin
    int k;
    #0;
    k = 0;
    forever begin
      while (k + 1 < points && $realtime >= point_t[k + 1]) k++;
      en      = point_en[k] != 0;
      i_din   = between(point_i[k],  point_i[k + 1],  k);
      i_din_b = between(point_ib[k], point_ib[k + 1], k);
      if (integrating)   charge   = charge + i_din * 1e-9;
      if (integrating_b) charge_b = charge_b + i_din_b * 1e-9;
      if (en || integrating || integrating_b) #1;
      else if (k + 1 < points) #(point_t[k + 1] - $realtime);
      else #1000;
    end
  end

  // Charge between each channel's sampling instants
  real sampled = 0.0, sampled_b = 0.0;

  always @(negedge top_r) if (!pd) begin
    charge      = 0.0;
    integrating = 1'b1;
  end

  always @(negedge top_e) if (integrating) begin
    integrating = 1'b0;
    sampled     = charge;
  end

  always @(negedge top_r_b) if (!pd_b) begin
    charge_b      = 0.0;
    integrating_b = 1'b1;
  end

  always @(negedge top_e_b) if (integrating_b) begin
    integrating_b = 1'b0;
    sampled_b     = charge_b;
  end

  // Reads at the rises of held, {channel B, end read, reset read}
  wire  reset_read_a = held == 3'b001;
  wire  end_read_a   = held == 3'b010;
  wire  reset_read_b = held == 3'b101;
  wire  end_read_b   = held == 3'b110;
  real  reset_level = 0.0, reset_time = 0.0, reset_level_b = 0.0, reset_time_b = 0.0;
  int   count = 0, count_b = 0;

  always @(posedge reset_read_a) begin
    reset_level = vout;
    reset_time  = $realtime;
  end

  always @(posedge end_read_a) begin
    $display("read %0d %.3f %.9f %.9f %.6e", count, reset_time, reset_level, vout, sampled);
    count++;
  end

  always @(posedge reset_read_b) begin
    reset_level_b = vout;
    reset_time_b  = $realtime;
  end

  always @(posedge end_read_b) begin
    $display("read_b %0d %.3f %.9f %.9f %.6e", count_b, reset_time_b, reset_level_b, vout, sampled_b);
    count_b++;
  end

  initial begin
    #1;
    #(stop_us * 1000.0);
    $display("conversions %0d", count);
    $display("conversions_b %0d", count_b);
    $finish;
  end

endmodule
