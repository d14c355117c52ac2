// ------------------------------------------------------------
// dhow_seq_cosim.sv : dhow_seq with vector ports for d_cosim
// ------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim lists a vector most significant bit first.
//   ins  [5:0]  : clk rst_n en dual tint1 tint0
//   outs [19:0] : pd rst drst top_r in_r out_r top_e in_e out_e az held2 held1 held0
//                 pd_b top_r_b in_r_b out_r_b top_e_b in_e_b out_e_b

module dhow_seq_cosim #(
  parameter int WAKE = 80    // the sequencer's own; other counts only for the wake sweep
) (
  input  logic [5:0]  ins,
  output logic [19:0] outs
);

  dhow_seq #(.WAKE(WAKE)) sequencer (
    .clk     (ins[5]),
    .rst_n   (ins[4]),
    .en      (ins[3]),
    .dual    (ins[2]),
    .tint    (ins[1:0]),
    .pd      (outs[19]),
    .rst     (outs[18]),
    .drst    (outs[17]),
    .top_r   (outs[16]),
    .in_r    (outs[15]),
    .out_r   (outs[14]),
    .top_e   (outs[13]),
    .in_e    (outs[12]),
    .out_e   (outs[11]),
    .az      (outs[10]),
    .held    (outs[9:7]),
    .pd_b    (outs[6]),
    .top_r_b (outs[5]),
    .in_r_b  (outs[4]),
    .out_r_b (outs[3]),
    .top_e_b (outs[2]),
    .in_e_b  (outs[1]),
    .out_e_b (outs[0])
  );

endmodule
