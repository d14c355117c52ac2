// ------------------------------------------------------------
// dhow_seq_cosim.sv : dhow_seq with vector ports for d_cosim
// ------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim lists a vector most significant bit first.
//   ins  [4:0]  : clk rst_n en tint1 tint0
//   outs [11:0] : pd rst drst top_r in_r out_r top_e in_e out_e az held1 held0

module dhow_seq_cosim #(
  parameter int WAKE = 80    // the sequencer's own; other counts only for the wake sweep
) (
  input  logic [4:0]  ins,
  output logic [11:0] outs
);

  dhow_seq #(.WAKE(WAKE)) sequencer (
    .clk   (ins[4]),
    .rst_n (ins[3]),
    .en    (ins[2]),
    .tint  (ins[1:0]),
    .pd    (outs[11]),
    .rst   (outs[10]),
    .drst  (outs[9]),
    .top_r (outs[8]),
    .in_r  (outs[7]),
    .out_r (outs[6]),
    .top_e (outs[5]),
    .in_e  (outs[4]),
    .out_e (outs[3]),
    .az    (outs[2]),
    .held  (outs[1:0])
  );

endmodule
